* ============================================================================
* adc_core.spice   converter top level with boundary buffers
* ============================================================================
* Analog blocks run from VDD. The boundary buffers run from VDDD so that the
* analog power-down current can be taken apart from the logic. The controller
* itself is the d_cosim instance; its model card, naming the compiled logic,
* comes from the bench. Each block's supply passes a 0 V source, so a bench
* can read its current as i(v.xadc.vs_bias) and so on.

.subckt adc_core VDD VDDD VSS VREF VIN CLK PD AUTO_PD START EOC READY
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0

* ---------------------------------------------------------------------------
* Input buffers
* ---------------------------------------------------------------------------
* CLK's buffer drives only the controller's clock root and the ramp clock gate
* input, so it is the smallest one; asleep it is all that switches on VDDD.
XBCLK   CLK   VSS VSS VDDD VDDD clk_b   sky130_fd_sc_hd__buf_1
XBPD    PD    VSS VSS VDDD VDDD pd_b    sky130_fd_sc_hd__buf_2
XBAPD   AUTO_PD VSS VSS VDDD VDDD apd_b sky130_fd_sc_hd__buf_2
XBSTART START VSS VSS VDDD VDDD start_b sky130_fd_sc_hd__buf_2
XBCMP   cmp   VSS VSS VDDD VDDD cmp_b   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
ATOBIT  [clk_b pd_b apd_b start_b cmp_b] [clk_d pd_d apd_d start_d cmp_d] adc_core_tobit
ACTRL   [clk_d pd_d apd_d start_d cmp_d]
+       [pda_d track_d rst_d eoc_d ready_d c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] adc_ctrl_model
ATOANA  [pda_d track_d rst_d] [pda_l track_l rst_l] adc_core_toana
AFLAGS  [eoc_d ready_d c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+       [EOC READY D9 D8 D7 D6 D5 D4 D3 D2 D1 D0] adc_core_toana

.model adc_core_tobit adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p
.model adc_core_toana dac_bridge out_low=0 out_high={vdd}
+ t_rise=200p t_fall=200p

* ---------------------------------------------------------------------------
* Output buffers to the analog switches
* ---------------------------------------------------------------------------
XBPDA   pda_l   VSS VSS VDDD VDDD pd_a  sky130_fd_sc_hd__buf_2
XBTRACK track_l VSS VSS VDDD VDDD track sky130_fd_sc_hd__buf_2
XBRST   rst_l   VSS VSS VDDD VDDD rst   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Ramp generator clock, stopped asleep
* ---------------------------------------------------------------------------
* The leg's clock is held low while PD_A is high, so its phase generator and
* wiring stand still asleep. CLK drives the gate's final NAND directly and
* PD_A the inverted input, so asleep only the CLK input's gates switch.
XGCLK   pd_a clk_b VSS VSS VDDD VDDD clk_r sky130_fd_sc_hd__and2b_1

* ---------------------------------------------------------------------------
* Analog blocks
* ---------------------------------------------------------------------------
XBIAS  vdd_bias VSS pd_a ib_ramp ib_comp bias
XLAD   vref_lad VSS pd_a vhigh vspan vlow ladder
XRAMP  vdd_ramp VSS pd_a ib_ramp vspan vlow rst clk_r ramp oa oa ramp_gen
XTH    vdd_th   VSS VIN track hold track_hold
XCMP   vdd_cmp  VSS pd_a ib_comp ramp hold cmp comparator

* ---------------------------------------------------------------------------
* Supply sense sources
* ---------------------------------------------------------------------------
VS_BIAS VDD  vdd_bias 0
VS_LAD  VREF vref_lad 0
VS_RAMP VDD  vdd_ramp 0
VS_TH   VDD  vdd_th   0
VS_CMP  VDD  vdd_cmp  0

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
CWRAMP  ramp    VSS 25f
CWHOLD  hold    VSS 20f
CWVLOW  vlow    VSS 30f
CWVSPAN vspan   VSS 15f
CWIBR   ib_ramp VSS 15f
CWIBC   ib_comp VSS 15f
CWRST   rst     VSS 20f
CWTRK   track   VSS 20f
CWCLK   clk_r   VSS 20f
CWPDA   pd_a    VSS 20f

.ends adc_core
