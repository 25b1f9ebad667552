th_droop: held input change over the longest conversion
* ==========================================================================
* th_droop.sp   held input droop, acquisition and pedestal
* ==========================================================================

* ==========================================================================
* Timing and levels
* ==========================================================================
.param vstep   = -0.8
.param vheld   = 0.9
.param slope   = {0.8/1023*1e7}
.param tsample = 2.1u
.param tstep   = {tsample + 25n}
.param tend    = 106u
.csparam supply  = {vdd}
.csparam tsample = {tsample}
.option reltol=1e-5

* The block benches bring in the schematics of the blocks that a sign-off of
* one drawn block holds undrawn. Where the configuration lists a block, its
* netlist comes first, and ngspice keeps the first definition of a subcircuit.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/track_hold.spice
.include $ROOT/spice/comparator.spice

* ==========================================================================
* Supplies, bias block and power-down
* ==========================================================================
Vdd   vdd 0 {vdd}
Vpd   pd  0 0
XBIAS vdd 0 pd ibr ib bias
XLR   ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==========================================================================
* Input through 1 kOhm: 0.1 V to 0.9 V step, then a full-span step
* ==========================================================================
Vsrc  src 0 pwl(0 0.1 0.2u 0.1 0.202u {vheld} {tstep} {vheld} {tstep + 2n} {vheld + vstep})
Rsrc  src vin 1k

* ==========================================================================
* Track clock through a kit buffer, 1.6 us window
* ==========================================================================
Vtck  tck 0 pwl(0 {vdd} 0.1u {vdd} 0.1015u 0 0.5u 0 0.5015u {vdd} {tsample} {vdd} {tsample + 1.5n} 0)
Rtck  tck tcka 1k
XBT   tcka 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2

* ==========================================================================
* Ramp from 0.1 V at the hold edge, 0.8 V in 1023 counts
* ==========================================================================
Vrmp  rmp 0 pwl(0 0.1 {tsample} 0.1 {tend} {0.1 + slope*(tend - tsample)})
Rrmp  rmp inp 1k

* ==========================================================================
* Track-and-hold, comparator and output buffer
* ==========================================================================
XTH   vdd 0 vin trk hold track_hold
XDUT  vdd 0 pd ib inp hold out comparator
XBO   out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_2
Cout  outb 0 5f

.control
save v(hold) v(out) v(trk) v(inp)
let half = supply/2
let count = 0.8/896
* Vectors made inside the loop belong to that pass's plot and vanish with the
* next transient, so the worst pass is kept in vectors made here.
let worst = 0
let worst_after = 0
let index = 0
foreach step -0.8 0.8
  alterparam vstep = $step
  reset
  tran 1n 106u 0 20n

* hold edge and pedestal, droop counted from 20 ns after the edge
  let t_hold = -1
  meas tran t_hold when v(trk)=half fall=1 from=2u
  if t_hold < 0
    echo "th_droop: hold edge not found"
    quit 1
  end
  let t_ref = t_hold + 20n
  meas tran h_pre find v(hold) at=$&const.tsample
  meas tran h_ref find v(hold) at=$&t_ref

* trip and droop
  let t_trip = -1
  meas tran t_trip when v(out)=half rise=1 from=2.2u
  if t_trip < 0
    echo "th_droop: no trip"
    quit 1
  end
  let t_after = t_trip + 1u
  meas tran h_trip find v(hold) at=$&t_trip
  meas tran r_trip find v(inp) at=$&t_trip
  meas tran h_after find v(hold) at=$&t_after
  let droop = (h_trip - h_ref)/count
  let after = (h_after - h_trip)/count
  let trip_mv = (r_trip - h_trip)*1000
  let hold_us = (t_trip - t_hold)*1e6

  if index = 0
    * the row bounds the size of the error, which may fall either side of 0.9 V
    let acquisition_signed = (h_pre - 0.9)/count
    let acquisition = abs(acquisition_signed)
    let pedestal = (h_ref - h_pre)*1000
    echo "acquisition_counts = $&acquisition"
    echo "acquisition_signed_counts = $&acquisition_signed"
    echo "pedestal_mv = $&pedestal"
    echo "droop_down_counts = $&droop"
    echo "after_down_counts = $&after"
    echo "trip_down_mv = $&trip_mv"
    let worst = droop
    let worst_after = after
  else
    echo "droop_up_counts = $&droop"
    echo "after_up_counts = $&after"
    echo "trip_up_mv = $&trip_mv"
    if abs(droop) > abs(worst)
      let worst = droop
      let worst_after = after
    end
  end
  echo "hold_us = $&hold_us"
  let index = index + 1
end
let droop_counts = abs(worst)
let after_counts = worst_after
echo "droop_counts = $&droop_counts"
echo "after_counts = $&after_counts"
.endc
.end
