* elff_nand2_chain.sp  ELFF_NAND2 chain hold margin, two chained cells alone
* ==============================================================================

* CLK runs at the pin's max_transition (0.35 ns, 20% to 80%) with a period of
* 4 ns, and A changes in the CLK-low phase, as in the full elff_nand2 bench.
.param slew = 0.35n
.param ramp = {slew / 0.6}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vvdd  vdd  0  {vdd}

* CLK rises at 1, 5 and 9 ns
vclk  clk  0  pulse(0 {vdd} 1n {ramp} {ramp} {2n - ramp} 4n 3)

* A is 1 for cycle 0, 0 for cycle 1 and 1 for cycle 2
va    a    0  pwl(0 {vdd} 3.5n {vdd} 3.56n 0 7.5n 0 7.56n {vdd})
vb    b    0  {vdd}
vrn   rn   0  {vdd}

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

* QN of the first cell drives A of the second
xfirst   a    b  clk  rn  qn1  vdd  0  ELFF_NAND2
xsecond  qn1  b  clk  rn  qn2  vdd  0  ELFF_NAND2
csecond  qn2  0  5f

.option method=gear

.control
set noaskquit

* ngspice has no two-argument min
define smaller(x, y) (x + y - abs(x - y)) / 2

* The run stops about 0.9 ns after the first cell's QN falls at the slow
* corner.
tran 2p 10.6n 0 10p
let halfway = v(vdd)[0] / 2
set halfway = $&halfway

* The second cell must close its window before the first cell's QN rises at
* cycle 1, and discharge X1 before that QN falls at cycle 2.
meas tran t_clkb2  when v(xsecond.clkb)=$halfway fall=2
meas tran t_q1rise when v(qn1)=$halfway rise=1 from=5n
meas tran t_x1b2   when v(xsecond.x1b)=$halfway rise=1 from=8.9n
meas tran t_q1fall when v(qn1)=$halfway fall=1 from=9n
let chain_hold_margin_ps = smaller(t_q1fall - t_x1b2, t_q1rise - t_clkb2) * 1e12

print chain_hold_margin_ps
.endc

.end
