* elff_mux2_window.sp  ELFF_MUX2 evaluation window, window cells alone
* ==============================================================================

* CLK runs at the pin's max_transition (0.35 ns, 20% to 80%) with a period of
* 4 ns, as in the full elff_mux2 bench.
.param slew = 0.35n
.param ramp = {slew / 0.6}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vvdd  vdd  0  {vdd}

* CLK rises at 1 and 5 ns
vclk  clk  0  pulse(0 {vdd} 1n {ramp} {ramp} {2n - ramp} 4n 2)
vrn   rn   0  {vdd}

* ------------------------------------------------------------------------------
* Window cells
* ------------------------------------------------------------------------------

* Both data inputs are 1, so the unselected branch adds its inner node to the
* X1 discharge. xwin0 evaluates through MNS0, whose gate SB comes from the
* local select inverter, and xwin1 through MNS1.
xwin0  vdd  vdd  0    clk  rn  qwin0  vdd  0  ELFF_MUX2
xwin1  vdd  vdd  vdd  clk  rn  qwin1  vdd  0  ELFF_MUX2
cwin0  qwin0  0  5f
cwin1  qwin1  0  5f

.option method=gear

.control
set noaskquit

* ngspice has no two-argument min
define smaller(x, y) (x + y - abs(x - y)) / 2

* The window of cycle 1 is read, as in the full bench, because the first
* window starts from the operating point and reads 1% to 5% low. The run
* stops about 0.45 ns after CLKB falls at the slow corner.
tran 2p 6.5n 0 10p
let halfway = v(vdd)[0] / 2
set halfway = $&halfway

meas tran t_clk    when v(clk)=$halfway rise=2
meas tran t_clkb0  when v(xwin0.clkb)=$halfway fall=2
meas tran t_x1b0   when v(xwin0.x1b)=$halfway rise=1 from=4.9n
meas tran t_clkb1  when v(xwin1.clkb)=$halfway fall=2
meas tran t_x1b1   when v(xwin1.x1b)=$halfway rise=1 from=4.9n
let window_d0 = (t_clkb0 - t_clk) / (t_x1b0 - t_clk)
let window_d1 = (t_clkb1 - t_clk) / (t_x1b1 - t_clk)
let window_margin = smaller(window_d0, window_d1)

print window_d0 window_d1
print window_margin
.endc

.end
