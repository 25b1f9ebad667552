* ==========================================================================
* ramp_gen_rc_only.spice   RC-only ramp generator, attempt 1
* ==========================================================================

.subckt ramp_gen VDD VSS PD IB VSPAN VLOW RST CLK RAMP OA FG

* power-down inverter
XMPI   pdb   PD    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNI   pdb   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* op-amp bias, 0.5 uA units from the 1 uA on IB
* ------------------------------------------------------------------------
XMB1   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; diode
XMB2   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1   tail  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; tail 1 uA
XMT2   tail  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1   OA    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; second stage 1.5 uA
XMS2   OA    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3   OA    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1   vc    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; cascode bias 0.5 uA

* ------------------------------------------------------------------------
* two-stage Miller op-amp, VSPAN on the non-inverting input
* ------------------------------------------------------------------------
XMI1   n1    S     tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; weak inversion, low Vgs for the tail
XMI2   n2    VSPAN tail  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1   n1    n1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2   n2    n1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1   OA    n2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 3x load unit, matches 1.5 uA sink
XMO2   OA    n2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3   OA    n2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRZ    cz    n2    VSS  sky130_fd_pr__res_high_po_0p35 l=71          ; 80 kOhm, zero into the left half plane
XCC    cz    OA    sky130_fd_pr__cap_mim_m3_1 w=31 l=31              ; 1.94 pF Miller
CCCB   OA    VSS   0.3p                                              ; estimated bottom-plate load

* ------------------------------------------------------------------------
* follower and V-to-I resistor
* ------------------------------------------------------------------------
XMF    y     FG    S     VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; subthreshold, low gate for the op-amp
XRV1   S     rv1   VSS  sky130_fd_pr__res_high_po_0p35 l=60.72
XRV2   rv1    rv2    VSS  sky130_fd_pr__res_high_po_0p35 l=60.72
XRV3   rv2    rv3    VSS  sky130_fd_pr__res_high_po_0p35 l=60.72
XRV4   rv3    rv4    VSS  sky130_fd_pr__res_high_po_0p35 l=60.72
XRV5   rv4    rv5    VSS  sky130_fd_pr__res_high_po_0p35 l=60.72
XRV6   rv5    rv6    VSS  sky130_fd_pr__res_high_po_0p35 l=60.72
XRV7   rv6    rv7    VSS  sky130_fd_pr__res_high_po_0p35 l=60.72
XRV8   rv7    rv8    VSS  sky130_fd_pr__res_high_po_0p35 l=60.72
XRV9   rv8   VSS   VSS  sky130_fd_pr__res_high_po_0p35 l=60.72
CWS    S     VSS   10f                                               ; estimated wire load

* ------------------------------------------------------------------------
* cascoded PMOS mirror 8:1
* ------------------------------------------------------------------------
XMPB   vc    vc    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; cascode gate, mirror Vds near 0.25 V
XMD1   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 80 um2 unit for matching
XMD2   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD3   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD4   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD5   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD6   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD7   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD8   xd    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK1   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK2   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK3   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK4   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK5   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK6   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK7   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK8   y     vc    xd    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD9   xo    y     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; output unit
XMK9   RAMP  vc    xo    VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
CWY    y     VSS   20f                                               ; estimated wire load

* ------------------------------------------------------------------------
* ramp capacitor and reset switch
* ------------------------------------------------------------------------
XCR1   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR2   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR3   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR4   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR5   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR6   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR7   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR8   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR9   RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR10  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR11  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR12  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR13  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR14  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR15  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR16  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR17  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR18  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR19  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR20  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR21  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR22  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR23  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR24  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR25  RAMP  VLOW  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
CCRB   VLOW  VSS   3.6p                                              ; estimated bottom-plate load, 18 %
CWR    RAMP  VSS   20f                                               ; estimated wire load
XMR    RAMP  RST   VLOW  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; long L for leakage

* ------------------------------------------------------------------------
* power-down clamps
* ------------------------------------------------------------------------
XMQ1   IB    PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ2   OA    PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ3   FG    PD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ4   n1    pdb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ5   n2    pdb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ6   y     pdb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ7   vc    pdb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ramp_gen
