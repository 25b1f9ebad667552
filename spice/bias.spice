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
* Beta-multiplier core, 1 uA a branch at tt
* --------------------------------------------------------------------------
XM1  vng  vng  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit, long for matching

* 8:1 side, eight repeated units (the kit's mult parameter does not scale the current)
XM2a vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit
XM2b vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit
XM2c vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit
XM2d vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit
XM2e vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit
XM2f vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit
XM2g vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit
XM2h vpg  vng  vr   VSS  sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit
XR1  vr   VSS  VSS       sky130_fd_pr__res_high_po_0p35 l=81                                      $ 82 kOhm sets 1 uA

XM3  vng  vpg  VDD  VDD  sky130_fd_pr__pfet_01v8     w=4    l=6   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long, mirror matching
XM4  vpg  vpg  VDD  VDD  sky130_fd_pr__pfet_01v8     w=4    l=6   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long, mirror matching
Cw1  vpg  VSS  5f                                                                                 $ estimated wire load
Cw2  vng  VSS  5f                                                                                 $ estimated wire load

* --------------------------------------------------------------------------
* Outputs, 1:1 copies of the core branch
* --------------------------------------------------------------------------
XM5  IB_RAMP vpg VDD VDD sky130_fd_pr__pfet_01v8     w=4    l=6   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as XM4
XM6  IB_COMP vpg VDD VDD sky130_fd_pr__pfet_01v8     w=4    l=6   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as XM4
Cw3  IB_RAMP VSS 20f                                                                              $ estimated wire load
Cw4  IB_COMP VSS 20f                                                                              $ estimated wire load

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
