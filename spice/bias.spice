* ==========================================================================
* bias.spice   constant-gm current bias with start-up
* ==========================================================================
.subckt bias VDD VSS PD IB_RAMP IB_COMP

* --------------------------------------------------------------------------
* Power-down inverter
* --------------------------------------------------------------------------
XMI1 pdb  PD   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static logic
XMI2 pdb  PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static logic

* --------------------------------------------------------------------------
* Beta-multiplier core, 0.25 uA a branch at tt
* --------------------------------------------------------------------------
* Every device keeps the current density of the 1 uA core, so each output is
* four core mirror units and follows the core over process and temperature.
* NMOS units of w=4 l=16 tracked better (0.2 % between corners against 0.9 %)
* but woke in 10.3 us at ss_cold against 7.6 us.
XM1  vng  vng  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, quarter W/L

* 8:1 side, eight repeated units (the kit's mult parameter does not scale the current)
XM2a vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
XM2b vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
XM2c vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
XM2d vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
XM2e vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
XM2f vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
XM2g vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit
XM2h vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=2    l=8   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit

* Four series units. Each is a little over the old 81 um because the narrower
* NMOS leaves the current 3 % high with four times the resistance.
XR1a vr   vr1  VSS       sky130_fd_pr__res_high_po_0p35 l=83.1                                    $ 84 kOhm
XR1b vr1  vr2  VSS       sky130_fd_pr__res_high_po_0p35 l=83.1                                    $ 84 kOhm
XR1c vr2  vr3  VSS       sky130_fd_pr__res_high_po_0p35 l=83.1                                    $ 84 kOhm
XR1d vr3  VSS  VSS       sky130_fd_pr__res_high_po_0p35 l=83.1                                    $ 84 kOhm

XM3  vng  vpg  VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=6   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror unit, quarter W/L
XM4  vpg  vpg  VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=6   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror unit, quarter W/L

* --------------------------------------------------------------------------
* Outputs, four mirror units each
* --------------------------------------------------------------------------
XM5a IB_RAMP vpg VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=6   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XM4
XM5b IB_RAMP vpg VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=6   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XM4
XM5c IB_RAMP vpg VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=6   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XM4
XM5d IB_RAMP vpg VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=6   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XM4
XM6a IB_COMP vpg VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=6   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XM4
XM6b IB_COMP vpg VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=6   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XM4
XM6c IB_COMP vpg VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=6   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XM4
XM6d IB_COMP vpg VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=6   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XM4

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* The pull-up of kick is two PMOS gate drops in series, so with the core
* running (vng near 0.6 V) it carries only pA to nA, while with the core off
* it lifts kick and the injector pulls vpg down.
XS1  su1  PD   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ enable switch, minimum
XS2  su2  su2  su1  VDD  sky130_fd_pr__pfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drop, pull-up strength
XS3  kick vng  su2  VDD  sky130_fd_pr__pfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off-state sensor
XS4  kick vng  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ detector, outsinks the pull-up
XS5  vpg  kick VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ injector, low threshold

* --------------------------------------------------------------------------
* Power-down clamps
* --------------------------------------------------------------------------
XP1  vpg  pdb  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, low leakage
XP2  vng  PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, low leakage
XP3  kick PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, low leakage
XP4  su1  PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, low leakage
XP5  su2  PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, low leakage
.ends bias
