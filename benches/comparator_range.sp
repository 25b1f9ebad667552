comparator_range: trip point across the held input range
* ==========================================================================
* comparator_range.sp   comparator trip point over the input range
* ==========================================================================

* ==========================================================================
* Timing and levels
* ==========================================================================
.param vheld   = 0.5
.param slope   = 8.93e3
.param tsample = 0.2u
.param lead    = 0.1
.param tend    = {tsample + (lead + 0.004)/slope}
.csparam supply = {vdd}
.csparam tend   = {tend}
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
* Held level through 1 kOhm, track clock through a kit buffer
* ==========================================================================
Vsrc  src 0 {vheld}
Rsrc  src vin 1k
Vtck  tck 0 pwl(0 {vdd} {tsample} {vdd} {tsample + 1.5n} 0)
Rtck  tck tcka 1k
XBT   tcka 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2

* ==========================================================================
* Ramp at the nominal slope, from 100 mV below the held level
* ==========================================================================
Vrmp  rmp 0 pwl(0 {vheld - lead} {tsample} {vheld - lead} {tend} {vheld - lead + slope*(tend - tsample)})
Rrmp  rmp inp 1k

* ==========================================================================
* Track-and-hold, comparator and output buffer
* ==========================================================================
XTH   vdd 0 vin trk hold track_hold
XDUT  vdd 0 pd ib inp hold out comparator
XBO   out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_2
Cout  outb 0 5f

.control
save v(hold) v(out) v(inp)
setplot const
let half = supply/2
let count = 0.8/896
compose levels values 0.0 0.03 0.05 0.06 0.07 0.08 0.09 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.91 0.92 0.93 0.94 0.95 0.97 1.0
let trips = levels*0
let count_levels = length(levels)
let i = 0
while i < count_levels
  let level = levels[i]
  alterparam vheld = $&level
  reset
  tran 1n $&tend 0 20n
  let t_trip = -1
  meas tran t_trip when v(out)=half rise=1 from=0.3u
  if t_trip < 0
    echo "comparator_range: no trip at $&level V"
    quit 1
  end
  meas tran r_trip find v(inp) at=$&t_trip
  meas tran h_trip find v(hold) at=$&t_trip
  let trips[i] = (r_trip - h_trip)*1000
  let i = i + 1
end

* reference at 0.5 V, then walk outwards while within one count
let reference = 0
let i = 0
while i < count_levels
  if abs(levels[i] - 0.5) < 1e-6
    let reference = trips[i]
    let middle = i
  end
  let i = i + 1
end
let top_v = 0.5
let i = middle + 1
let inside = 1
while i < count_levels
  if inside > 0
    if abs(trips[i] - reference) <= count*1000
      let top_v = levels[i]
    else
      let inside = 0
    end
  end
  let i = i + 1
end
let bottom_v = 0.5
let i = middle - 1
let inside = 1
while i >= 0
  if inside > 0
    if abs(trips[i] - reference) <= count*1000
      let bottom_v = levels[i]
    else
      let inside = 0
    end
  end
  let i = i - 1
end
print levels trips
let trip_ref_mv = reference
let trip_spread_mv = maximum(trips) - minimum(trips)
echo "trip_ref_mv = $&trip_ref_mv"
echo "trip_spread_mv = $&trip_spread_mv"
echo "top_v = $&top_v"
echo "bottom_v = $&bottom_v"
.endc
.end
