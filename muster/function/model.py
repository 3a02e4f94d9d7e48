# ==============================================================================
# model.py  Icarus run of a vector sequence on the Verilog model
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

from muster.function.sequence import SequenceError


class ModelError(RuntimeError):
    """An Icarus run that failed or printed what cannot be read."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} not found")
    return path


def bench(sequence):
    """A testbench that applies the events and prints the output at each sample."""
    pins = sequence.pins
    lines = ["// function_bench.v  written by muster.function.model from the vector sequence",
             "`timescale 1ps/1ps",
             "",
             "module function_bench;",
             f"    reg {', '.join(pins)};",
             f"    wire {sequence.output};",
             f"    {sequence.cell} dut ({', '.join(f'.{pin}({pin})' for pin in pins + [sequence.output])});",
             "",
             "    // stimulus",
             "    initial begin"]
    lines += [f"        {pin} = 1'b{sequence.initial[pin]};" for pin in pins]
    now = 0
    for event in sequence.events:
        if event.time < now:
            raise SequenceError(f"{sequence.cell}: events are out of order at {event.time} ps")
        lines.append(f"        #{event.time - now} {event.pin} = 1'b{event.value};")
        now = event.time
    lines += ["    end",
              "",
              "    // samples",
              "    initial begin"]
    now = 0
    for index, sample in enumerate(sequence.samples):
        lines.append(f'        #{sample.time - now} $display("SAMPLE {index} %b", {sequence.output});')
        now = sample.time
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def run(sequence, model, folder):
    """The model's output at each sample: '0', '1', 'x' or 'z'."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(model)
    if not model.is_file():
        raise ModelError(f"{model} is missing")
    (folder / "function_bench.v").write_text(bench(sequence))
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", "bench.vvp", "function_bench.v",
                               str(model.resolve())], cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ModelError(f"{sequence.cell}: iverilog exited with {compiled.returncode}; see {folder / 'iverilog.log'}")
    result = subprocess.run([tool("vvp"), "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{sequence.cell}: vvp exited with {result.returncode}")
    found = {}
    for line in result.stdout.splitlines():
        if not line.startswith("SAMPLE"):
            continue
        matched = re.fullmatch(r"SAMPLE (\d+) ([01xz])", line.strip())
        if matched is None:
            raise ModelError(f"{sequence.cell}: cannot read {line!r}")
        found[int(matched.group(1))] = matched.group(2)
    if sorted(found) != list(range(len(sequence.samples))):
        raise ModelError(f"{sequence.cell}: {len(found)} of {len(sequence.samples)} samples printed")
    return [found[k] for k in range(len(found))]
