vi_loop: V-to-I loop gain by Tian's method
* ==========================================================================
* vi_loop.sp   V-to-I loop gain by Tian's method
* ==========================================================================

* ==========================================================================
* supplies and logic inputs
* ==========================================================================
VDD   vdd   0  {vdd}
VREF  vref  0  {vref}

VPD   pd_src  0  0
RPD   pd_src  pd_a  1k
XBPD  pd_a  0  0  vdd  vdd  pd  sky130_fd_sc_hd__buf_2

VRST  rst_src  0  {vdd}
RRST  rst_src  rst_a  1k
XBRST rst_a  0  0  vdd  vdd  rst  sky130_fd_sc_hd__buf_2

VCLK  clk_src  0  {vdd}
RCLK  clk_src  clk_a  1k
XBCLK clk_a  0  0  vdd  vdd  clk  sky130_fd_sc_hd__buf_2

* ==========================================================================
* blocks, loop broken between OA and FG
* ==========================================================================
* The bias, ladder and comparator are brought in here, so that a sign-off of
* the drawn ramp generator alone can run this bench around its extraction.
* Where the configuration lists them, its netlist comes first, and ngspice
* keeps the first definition of a subcircuit and ignores these.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/comparator.spice

XBIAS vdd 0 pd ib_ramp ib_comp bias
XLAD  vref 0 pd vhigh vspan vlow ladder
XDUT  vdd 0 pd ib_ramp vspan vlow rst clk ramp oa fg ramp_gen
XCMP  vdd 0 pd ib_comp ramp vin cmp_out comparator
VIN   vin 0 0.5

* The clock is held high, so p1 keeps the leg capacitor on S. RLEG stands for
* the leg's average conductance at 10 MHz, 1/(f C_S) with C_S = 126 fF, so the
* loop gain of this clocked circuit is an estimate from .ac.
RLEG  xdut.s  0  791k

* Tian probe: voltage source into FG, current source into FG
VTIAN fg oa DC 0 AC 1
ITIAN 0  fg DC 0 AC 0

.control
op
let diode_v = v(xdut.y)
let follower_vds_v = v(xdut.y) - v(xdut.s)
let oa_v = v(oa)
let s_v = v(xdut.s)
echo "diode_v = $&diode_v"
echo "follower_vds_v = $&follower_vds_v"
echo "oa_v = $&oa_v"
echo "s_v = $&s_v"

ac dec 40 100 100meg
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 40 100 100meg
let vx1 = ac1.v(fg)
let ix1 = ac1.i(vtian)
let vx2 = ac2.v(fg)
let ix2 = ac2.i(vtian)
let loopgain = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
let gain_mag = abs(loopgain)
let gain_phase = 180/pi*cph(loopgain)
let ugf = -1
meas ac ugf when gain_mag=1 fall=1
if ugf > 0
  meas ac phase_at_ugf find gain_phase at=$&ugf
  let phase_margin_deg = 180 + phase_at_ugf
  let ugf_khz = ugf/1000
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "ugf_khz = $&ugf_khz"
end
let dc_gain_db = db(gain_mag[0])
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
