ramp_inl: ramp span, start and linearity
* ==========================================================================
* ramp_inl.sp   ramp span, start and linearity
* ==========================================================================

* ==========================================================================
* supplies and logic inputs
* ==========================================================================
VDD   vdd   0  {vdd}
VREF  vref  0  {vref}

VPD   pd_src  0  0
RPD   pd_src  pd_a  1k
XBPD  pd_a  0  0  vdd  vdd  pd  sky130_fd_sc_hd__buf_2

* The reset is released at 3 us, on a rising clock edge, once the V-to-I loop
* has settled from its operating point with the leg still open. The ramp's
* start then lay within 1 uV of its start with a release at 6 us at every
* corner. The reset is taken again at the clock on which the controller ends
* an overrange conversion (1026 clocks after the release) and held for the
* controller's shortest window of 17 clocks before the second release at
* 107.3 us.
VRST  rst_src  0  PWL(0 {vdd} 3u {vdd} 3.0015u 0 105.6u 0 105.6015u {vdd}
+                     107.3u {vdd} 107.3015u 0)
RRST  rst_src  rst_a  1k
XBRST rst_a  0  0  vdd  vdd  rst  sky130_fd_sc_hd__buf_2

* The source's edges take 5 ns, because ngspice cuts its step to a tenth of
* the edge at each corner of the pulse. The kit buffer squares them again, and
* the run takes a sixth fewer iterations than with 1.5 ns edges.
VCLK  clk_src  0  PULSE(0 {vdd} 0 5n 5n 45n 100n)
RCLK  clk_src  clk_a  1k
XBCLK clk_a  0  0  vdd  vdd  clk  sky130_fd_sc_hd__buf_2

* The block benches bring in the schematics of the blocks that a sign-off of
* one drawn block holds undrawn. Where the configuration lists a block, its
* netlist comes first, and ngspice keeps the first definition of a subcircuit.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/comparator.spice

* ==========================================================================
* blocks, comparator as the ramp's load
* ==========================================================================
XBIAS vdd 0 pd ib_ramp ib_comp bias
XLAD  vref 0 pd vhigh vspan vlow ladder
XDUT  vdd 0 pd ib_ramp vspan vlow rst clk ramp loop loop ramp_gen
XCMP  vdd 0 pd ib_comp ramp vin cmp_out comparator
VIN   vin 0 0.5

* the kit's mismatch switch, on in the runs of a mismatch set
.csparam mismatch_run = {MC_MM_SWITCH}

.control
save v(ramp) v(vhigh) v(vlow) v(rst)

* Nearly all of the run's time goes into the leg's clock edges, so the
* truncation error factor is raised to 15. A charge tolerance of 0.1 fC beside
* it was a third faster on the schematic, but on the extracted block it let the
* leg's charge per cycle drift for some 10 us at a time, for up to 1.5 mV of
* false INL in the ss_cold mismatch set. KLU gave the same figures in four
* fifths of the time.
option trtol=15 klu

* A mismatch run stops once the ramp has passed both 0.905 V and VHIGH,
* because its rows read only the span and the crossing. ngspice then prints
* "Too many iterations without convergence" and "tran simulation
* interrupted". A real failure before the crossing leaves tcross without a
* value and voids the run, and one after it leaves the span whole, so the
* message hides no error.
if mismatch_run > 0.5
  stop when v(ramp) > 0.905 when v(ramp) > v(vhigh)
end
tran 20n 107.35u 0 100n

let trel = -1
let tcross = -1
let t02 = -1
let t08 = -1
let start = -1
let restart = -1
meas tran trel when v(rst)=0.9 fall=1
meas tran tcross when v(ramp)=v(vhigh) rise=1 from=3u
meas tran t02 when v(ramp)=0.2 rise=1 from=3u
meas tran t08 when v(ramp)=0.8 rise=1 from=3u
let dv = v(ramp) - v(vlow)
meas tran start find dv at=2.95u
if mismatch_run < 0.5
  meas tran restart find dv at=107.25u
end
if trel > 0
  if tcross > 0
    let high_count = (tcross - trel)/100n
    echo "high_count = $&high_count"
  end
  let start_mv = start*1000
  echo "start_mv = $&start_mv"
end

* restart error: second start against the first, in counts of this slope
if t08 > 0
  let slope_mv_per_us = 600/((t08 - t02)*1e6)
  echo "slope_mv_per_us = $&slope_mv_per_us"
  if restart > 0
    let restart_mv = (restart - start)*1000
    let restart_counts = abs(restart_mv)/(0.1*slope_mv_per_us)
    echo "restart_mv = $&restart_mv"
    echo "restart_counts = $&restart_counts"
  end
end
wrdata ramp.txt v(ramp) v(rst)
.endc

.end
