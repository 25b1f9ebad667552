comparator_supply: comparator supply current with the bias block
* ==========================================================================
* comparator_supply.sp   comparator supply current and branch currents
* ==========================================================================

* ==========================================================================
* Supplies, bias block and power-down
* ==========================================================================
Vdd   vdd     0 {vdd}
Vcmp  vdd     vdd_cmp 0
Vpd   pd      0 0
XBIAS vdd 0 pd ibr ib bias
XLR   ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==========================================================================
* Ramp level at the held level, 50 mV below, then 50 mV above
* ==========================================================================
Vinn  inn 0 0.5
Vinp  inp 0 pwl(0 0.5 20u 0.5 20.1u 0.45 40u 0.45 40.1u 0.55 60u 0.55)

* ==========================================================================
* Comparator and output load
* ==========================================================================
XDUT  vdd_cmp 0 pd ib inp inn out comparator
XBO   out 0 0 vdd vdd outb sky130_fd_sc_hd__buf_2
Cout  outb 0 5f

.control
save i(vcmp) v(xdut.f1) v(xdut.f2) v(xdut.vcn)
+ @m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xm13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm14.msky130_fd_pr__nfet_01v8[id]
tran 10n 60u 0 50n

* balance: tail, folding current and sink drains
meas tran supply_balance avg i(vcmp) from=15u to=20u
meas tran pair_a avg @m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[id] from=15u to=20u
meas tran pair_b avg @m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[id] from=15u to=20u
meas tran fold_a avg @m.xdut.xm13.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
meas tran fold_b avg @m.xdut.xm14.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
meas tran drain_a avg v(xdut.f1) from=15u to=20u
meas tran drain_b avg v(xdut.f2) from=15u to=20u
meas tran vcn avg v(xdut.vcn) from=15u to=20u

* ramp below and above the held level
meas tran supply_below avg i(vcmp) from=35u to=40u
meas tran supply_above avg i(vcmp) from=55u to=60u

let supply_ua = 1e6*supply_balance
let below_ua = 1e6*supply_below
let above_ua = 1e6*supply_above
let tail_ua = 1e6*abs(pair_a + pair_b)
let fold_ua = 1e6*(fold_a + fold_b)/2
echo "supply_ua = $&supply_ua"
echo "supply_below_ua = $&below_ua"
echo "supply_above_ua = $&above_ua"
echo "tail_ua = $&tail_ua"
echo "fold_ua = $&fold_ua"
echo "drain_a_v = $&drain_a"
echo "drain_b_v = $&drain_b"
echo "vcn_v = $&vcn"
.endc
.end
