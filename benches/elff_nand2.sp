* elff_nand2.sp  ELFF_NAND2 window, retention, glitch and reset
* ==============================================================================

* CLK runs at the pin's max_transition (0.35 ns, 20% to 80%) with a period of
* 4 ns, and every data change falls in the CLK-low phase.
.param slew = 0.35n
.param ramp = {slew / 0.6}
.param half = {vdd / 2}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vvdd  vdd  0  {vdd}

* CLK rises at 1 + 4k ns for k = 0 to 5
vclk  clk  0  pulse(0 {vdd} 1n {ramp} {ramp} {2n - ramp} 4n 6)

* A is 1 for cycles 0 to 2 and 5, and 0 for cycles 3 and 4
va    a    0  pwl(0 {vdd} 11.5n {vdd} 11.56n 0 19.5n 0 19.56n {vdd})
vb    b    0  {vdd}
vrn   rn   0  {vdd}

* ------------------------------------------------------------------------------
* Window, capture and glitch
* ------------------------------------------------------------------------------

* one cell
xdut     a   b  clk  rn  qn   vdd  0  ELFF_NAND2
cdut     qn  0  5f

* two-cell chain, QN of the first driving A of the second
xfirst   a   b  clk  rn  qn1  vdd  0  ELFF_NAND2
xsecond  qn1 b  clk  rn  qn2  vdd  0  ELFF_NAND2
csecond  qn2 0  5f

* ------------------------------------------------------------------------------
* Reset inside the window
* ------------------------------------------------------------------------------

* RN falls 50, 150 and 300 ps after the CLK rise of cycle 1 and stays low
* while CLK runs. Cells r1 to r3 hold a 1 beforehand, cells r4 to r6 a 0
* (B is low for cycle 0).
vrn1  rn1  0  pwl(0 {vdd} {5.05n + ramp / 2} {vdd} {5.10n + ramp / 2} 0)
vrn2  rn2  0  pwl(0 {vdd} {5.15n + ramp / 2} {vdd} {5.20n + ramp / 2} 0)
vrn3  rn3  0  pwl(0 {vdd} {5.30n + ramp / 2} {vdd} {5.35n + ramp / 2} 0)
vb0   b0   0  pwl(0 0 3.5n 0 3.56n {vdd})

xr1  a  b   clk  rn1  qr1  vdd  0  ELFF_NAND2
xr2  a  b   clk  rn2  qr2  vdd  0  ELFF_NAND2
xr3  a  b   clk  rn3  qr3  vdd  0  ELFF_NAND2
xr4  a  b0  clk  rn1  qr4  vdd  0  ELFF_NAND2
xr5  a  b0  clk  rn2  qr5  vdd  0  ELFF_NAND2
xr6  a  b0  clk  rn3  qr6  vdd  0  ELFF_NAND2
cr1  qr1  0  5f
cr2  qr2  0  5f
cr3  qr3  0  5f
cr4  qr4  0  5f
cr5  qr5  0  5f
cr6  qr6  0  5f

* ------------------------------------------------------------------------------
* CLK-high pulse
* ------------------------------------------------------------------------------

* xpulse stores a 1 at 1 ns and then a 0 with a CLK-high pulse as long as the
* slow Liberty's min_pulse_width at the CLK max_transition, between the 50%
* points. The same pulse runs at every corner.
.param clk_high_pulse = 1.15885n
vclkp   clkp  0  pwl(0 0 {1n - ramp / 2} 0 {1n + ramp / 2} {vdd} {3n - ramp / 2} {vdd} {3n + ramp / 2} 0
+                {5n - ramp / 2} 0 {5n + ramp / 2} {vdd} {5n + clk_high_pulse - ramp / 2} {vdd}
+                {5n + clk_high_pulse + ramp / 2} 0)
vap     ap    0  pwl(0 {vdd} 4n {vdd} 4.06n 0)
xpulse  ap  vdd  clkp  vdd  qp  vdd  0  ELFF_NAND2
cpulse  qp    0  5f

* ------------------------------------------------------------------------------
* X2 retention
* ------------------------------------------------------------------------------

* xbalance rests with CLK low, so its X2 settles where the off PM1 and the
* NM3-NM5-NM6 stack leak equally. xtrip has X2 forced by vtrip, and the sweep
* finds the level at which PM2 overcomes the QB keeper.
xbalance  0  0  0    vdd  qbal   vdd  0  ELFF_NAND2
xtrip     0  0  0    vdd  qtrip  vdd  0  ELFF_NAND2
vtrip     xtrip.x2  0  {vdd}
.nodeset  v(xtrip.qb)=0  v(xtrip.qk)={vdd}

* xhold captures a 1 at 1 ns and then sees CLK low up to the search bound
vclkh  clkh  0  pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)
xhold  vdd  vdd  clkh  vdd  qhold  vdd  0  ELFF_NAND2

.option method=gear

.control
set noaskquit

* ngspice has no two-argument max and min
define larger(x, y) (x + y + abs(x - y)) / 2
define smaller(x, y) (x + y - abs(x - y)) / 2

* supply and thresholds
op
let supply  = v(vdd)
let halfway = supply / 2
set supply  = $&supply
set halfway = $&halfway

* PM2 trip and leakage balance. Steps of 2 mV place the trip far closer
* than its distance to the balance, which is what the search below decides on.
dc vtrip 1.3 0 -2m
meas dc trip_level when v(xtrip.qb)=$halfway rise=1
meas dc balance_level find v(xbalance.x2) at=1.0
set trip_level = $&trip_level
set balance_level = $&balance_level

* ------------------------------------------------------------------------------
* Window, glitch, chain and reset transient
* ------------------------------------------------------------------------------

* The run ends 1 ns after the last CLK fall, so the reset cells are read over
* four CLK rises with RN held low.
tran 2p 24n 0 10p

* window of cycle 1
meas tran t_clk   when v(clk)=$halfway rise=2
meas tran t_clkb  when v(xdut.clkb)=$halfway fall=2
meas tran t_x1b   when v(xdut.x1b)=$halfway rise=1 from=4.9n
let window_margin = (t_clkb - t_clk) / (t_x1b - t_clk)

* CLK to QN, falling at cycle 5 and rising at cycle 3
meas tran t_clk3  when v(clk)=$halfway rise=4
meas tran t_clk5  when v(clk)=$halfway rise=6
meas tran t_rise  when v(qn)=$halfway rise=1 from=13n
meas tran t_fall  when v(qn)=$halfway fall=1 from=21n
let clk_qn_rise_ps = (t_rise - t_clk3) * 1e12
let clk_qn_fall_ps = (t_fall - t_clk5) * 1e12

* same value captured again, one cell and the chain
meas tran hi_one   max v(qn)  from=5n  to=13n
meas tran lo_one   min v(qn)  from=17n to=21n
meas tran hi_first max v(qn1) from=5n  to=13n
meas tran lo_first min v(qn1) from=17n to=21n
meas tran lo_sec   min v(qn2) from=9n  to=17n
meas tran hi_sec   max v(qn2) from=21n to=24n
let glitch = hi_one / $supply
let glitch = larger(glitch, ($supply - lo_one) / $supply)
let glitch = larger(glitch, hi_first / $supply)
let glitch = larger(glitch, ($supply - lo_first) / $supply)
let glitch = larger(glitch, ($supply - lo_sec) / $supply)
let qn_glitch_frac = larger(glitch, hi_sec / $supply)

* chain hold, the first cell's QN against the second cell's capture
meas tran t_x1b5   when v(xsecond.x1b)=$halfway rise=1 from=21n
meas tran t_q1fall when v(qn1)=$halfway fall=1 from=21n
meas tran t_clkb3  when v(xsecond.clkb)=$halfway fall=4
meas tran t_q1rise when v(qn1)=$halfway rise=1 from=13n
let chain_hold_margin_ps = smaller(t_q1fall - t_x1b5, t_q1rise - t_clkb3) * 1e12

* Reset, from the next CLK rise to the end. Where RN falls after X1 has
* discharged, the 1 is captured first and QN stays low until the reset
* reaches QB (about 1 ns at the slow corner), so the level is read a cycle on.
meas tran qr1min min v(qr1) from=9n   to=24n
meas tran qr2min min v(qr2) from=9n   to=24n
meas tran qr3min min v(qr3) from=9n   to=24n
meas tran qr4min min v(qr4) from=9n   to=24n
meas tran qr5min min v(qr5) from=9n   to=24n
meas tran qr6min min v(qr6) from=9n   to=24n
let reset = smaller(qr1min, qr2min)
let reset = smaller(reset, qr3min)
let reset = smaller(reset, qr4min)
let reset = smaller(reset, qr5min)
let reset_qn_frac = smaller(reset, qr6min) / $supply

* QN after the 1 and after the pulse that stores the 0
meas tran qp_one   find v(qp) at=4.5n
meas tran qp_zero  find v(qp) at=9n
let pulse_error_frac = larger(qp_one / $supply, ($supply - qp_zero) / $supply)

print window_margin
print pulse_error_frac
print clk_qn_fall_ps clk_qn_rise_ps
print chain_hold_margin_ps
print qn_glitch_frac
print reset_qn_frac

* ------------------------------------------------------------------------------
* X2 retention search
* ------------------------------------------------------------------------------

* The search runs to 1 ms of CLK low, a bound of 0.5 kHz. Where the balance
* lies above the trip no CLK-low time fails, so the bound is printed and said
* to be one.
let bound_khz = 1 / (2 * 1e-3) / 1e3
if $balance_level > $trip_level
  echo X2 holds indefinitely, its leakage balance lies above the PM2 trip
  echo min_clock_khz below is the search bound and not a measured rate
  let min_clock_khz = bound_khz
else
  tran 1n 1m
  meas tran x2_lowest min v(xhold.x2) from=4n to=1m
  if x2_lowest > $trip_level
    echo X2 stays above the PM2 trip up to the search bound
    echo min_clock_khz below is the search bound and not a measured rate
    let min_clock_khz = bound_khz
  else
    meas tran t_low  when v(clkh)=$halfway fall=1
    meas tran t_lost when v(xhold.x2)=$trip_level fall=1
    let min_clock_khz = 1 / (2 * (t_lost - t_low)) / 1e3
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo balance_level = $balance_level
echo trip_level = $trip_level
print min_clock_khz
.endc

.end
