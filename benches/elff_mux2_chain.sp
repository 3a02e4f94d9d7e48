* elff_mux2_chain.sp  ELFF_MUX2 chain hold margin, two chained cells alone
* ==============================================================================

* CLK runs at the pin's max_transition (0.35 ns, 20% to 80%) with a period of
* 4 ns, and A changes in the CLK-low phase, as in the full elff_mux2 bench.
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
vrn   rn   0  {vdd}

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

* Q of the first cell drives D0 of the second
xfirst   a   0  0  clk  rn  q1  vdd  0  ELFF_MUX2
xsecond  q1  0  0  clk  rn  q2  vdd  0  ELFF_MUX2
csecond  q2  0  5f

.option method=gear

.control
set noaskquit

* ngspice has no two-argument min
define smaller(x, y) (x + y - abs(x - y)) / 2

* The run stops about 0.4 ns after the first cell's Q rises at the slow corner.
tran 2p 10.6n 0 10p
let halfway = v(vdd)[0] / 2
set halfway = $&halfway

* The second cell must discharge X1 before the first cell's Q falls at
* cycle 1, and close its window before that Q rises at cycle 2.
meas tran t_x1b1   when v(xsecond.x1b)=$halfway rise=1 from=4.9n
meas tran t_q1fall when v(q1)=$halfway fall=1 from=5n
meas tran t_clkb2  when v(xsecond.clkb)=$halfway fall=3
meas tran t_q1rise when v(q1)=$halfway rise=1 from=9n
let chain_hold_margin_ps = smaller(t_q1fall - t_x1b1, t_q1rise - t_clkb2) * 1e12

print chain_hold_margin_ps
.endc

.end
