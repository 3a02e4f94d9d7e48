* elff_nand2_window.sp  ELFF_NAND2 evaluation window, window cell alone
* ==============================================================================

* CLK runs at the pin's max_transition (0.35 ns, 20% to 80%) with a period of
* 4 ns, as in the full elff_nand2 bench.
.param slew = 0.35n
.param ramp = {slew / 0.6}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vvdd  vdd  0  {vdd}

* CLK rises at 1 and 5 ns, and A and B are 1 throughout
vclk  clk  0  pulse(0 {vdd} 1n {ramp} {ramp} {2n - ramp} 4n 2)
va    a    0  {vdd}
vb    b    0  {vdd}
vrn   rn   0  {vdd}

* ------------------------------------------------------------------------------
* Window cell
* ------------------------------------------------------------------------------

* A and B are both 1, so X1 discharges through the whole stack.
xdut     a   b  clk  rn  qn   vdd  0  ELFF_NAND2
cdut     qn  0  5f

.option method=gear

.control
set noaskquit

* The window of cycle 1 is read, as in the full bench, because the first
* window starts from the operating point and reads 1% to 5% low. The run
* stops about 0.45 ns after CLKB falls at the slow corner.
tran 2p 6.5n 0 10p
let halfway = v(vdd)[0] / 2
set halfway = $&halfway

meas tran t_clk   when v(clk)=$halfway rise=2
meas tran t_clkb  when v(xdut.clkb)=$halfway fall=2
meas tran t_x1b   when v(xdut.x1b)=$halfway rise=1 from=4.9n
let window_margin = (t_clkb - t_clk) / (t_x1b - t_clk)

print window_margin
.endc

.end
