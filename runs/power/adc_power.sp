adc_power: whole-circuit conversions with each supply sensed by block
* ============================================================================
* adc_power.sp   supply power by block over four conversions
* ============================================================================
.model adc_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/adc_ctrl"]

* ---------------------------------------------------------------------------
* Top level with one supply pin a block
* ---------------------------------------------------------------------------
* The blocks, buffers, bridges and wire loads are those of adc_core. Only the
* supply pins are split, so that a 0 V sense source can sit in each.
.subckt adc_power_core VDD_BIAS VDD_RAMP VDD_TH VDD_CMP VREF
+ VDDD_CLK VDDD_PD VDDD_START VDDD_CMP VDDD_TRACK VDDD_RST
+ VSS VIN CLK PD START EOC READY D9 D8 D7 D6 D5 D4 D3 D2 D1 D0

* input buffers
XBCLK   CLK   VSS VSS VDDD_CLK   VDDD_CLK   clk_b   sky130_fd_sc_hd__buf_2
XBPD    PD    VSS VSS VDDD_PD    VDDD_PD    pd_b    sky130_fd_sc_hd__buf_2
XBSTART START VSS VSS VDDD_START VDDD_START start_b sky130_fd_sc_hd__buf_2
XBCMP   cmp   VSS VSS VDDD_CMP   VDDD_CMP   cmp_b   sky130_fd_sc_hd__buf_2

* controller
ATOBIT  [clk_b pd_b start_b cmp_b] [clk_d pd_d start_d cmp_d] adc_power_tobit
ACTRL   [clk_d pd_d start_d cmp_d]
+       [track_d rst_d eoc_d ready_d c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] adc_ctrl_model
ATOANA  [track_d rst_d] [track_l rst_l] adc_power_toana
AFLAGS  [eoc_d ready_d c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+       [EOC READY D9 D8 D7 D6 D5 D4 D3 D2 D1 D0] adc_power_toana

.model adc_power_tobit adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p
.model adc_power_toana dac_bridge out_low=0 out_high={vdd}
+ t_rise=200p t_fall=200p

* output buffers to the analog switches
XBTRACK track_l VSS VSS VDDD_TRACK VDDD_TRACK track sky130_fd_sc_hd__buf_2
XBRST   rst_l   VSS VSS VDDD_RST   VDDD_RST   rst   sky130_fd_sc_hd__buf_2

* analog blocks
XBIAS  VDD_BIAS VSS pd_b ib_ramp ib_comp bias
XLAD   VREF     VSS pd_b vhigh vspan vlow ladder
XRAMP  VDD_RAMP VSS pd_b ib_ramp vspan vlow rst clk_b ramp oa oa ramp_gen
XTH    VDD_TH   VSS VIN track hold track_hold
XCMP   VDD_CMP  VSS pd_b ib_comp ramp hold cmp comparator

* estimated wire loads
CWRAMP  ramp    VSS 25f
CWHOLD  hold    VSS 20f
CWVLOW  vlow    VSS 30f
CWVSPAN vspan   VSS 15f
CWIBR   ib_ramp VSS 15f
CWIBC   ib_comp VSS 15f
CWRST   rst     VSS 20f
CWTRK   track   VSS 20f
CWCLK   clk_b   VSS 20f

.ends adc_power_core

* ---------------------------------------------------------------------------
* Supplies and sense sources
* ---------------------------------------------------------------------------
VDD   vdd   0 {vdd}
VDDD  vddd  0 {vdd}
VREF  vref  0 {vref}

VIBIAS   vdd  vdd_bias   0
VIRAMP   vdd  vdd_ramp   0
VITH     vdd  vdd_th     0
VICMP    vdd  vdd_cmp    0
VICLK    vddd vddd_clk   0
VIPD     vddd vddd_pd    0
VISTART  vddd vddd_start 0
VICMPB   vddd vddd_cmp   0
VITRACK  vddd vddd_track 0
VIRST    vddd vddd_rst   0

* ---------------------------------------------------------------------------
* Stimulus, as in adc_convert
* ---------------------------------------------------------------------------
VCLK  clk_s   0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
VPD   pd_s    0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
VSTRT start_s 0 pwl(0 0 22u 0 22.002u {vdd} 22.3u {vdd} 22.302u 0
+                   32u 0 32.002u {vdd} 32.3u {vdd} 32.302u 0
+                   46u 0 46.002u {vdd} 46.3u {vdd} 46.302u 0
+                   66u 0 66.002u {vdd} 66.3u {vdd} 66.302u 0)
VIN   vin_s   0 pwl(0 0.150 22.6u 0.150 22.61u 0.200 32.6u 0.200 32.61u 0.250
+                   46.6u 0.250 46.61u 0.100)
RCLK  clk_s   clk   1k
RPD   pd_s    pd    1k
RSTRT start_s start 1k
RVIN  vin_s   vin   1k

XADC vdd_bias vdd_ramp vdd_th vdd_cmp vref
+ vddd_clk vddd_pd vddd_start vddd_cmp vddd_track vddd_rst
+ 0 vin clk pd start eoc ready d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 adc_power_core

.control
save v(vdd) v(vddd) v(vref) v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ i(vdd) i(vddd) i(vref) i(vibias) i(viramp) i(vith) i(vicmp)
+ i(viclk) i(vipd) i(vistart) i(vicmpb) i(vitrack) i(virst)
* Integration settings of adc_convert, so that the total can be set against
* its power_uw.
set xtrtol=15
option method=gear chgtol=1e-13
tran 5n 69u 0 20n
let vsup = v(vdd)[0]
let vhalf = 0.5 * vsup

let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)
+ + 64*v(d6) + 128*v(d7) + 256*v(d8) + 512*v(d9)) / vsup

* codes at each end of conversion
meas tran t_eoc1 when v(eoc)=$&vhalf rise=1
meas tran t_eoc2 when v(eoc)=$&vhalf rise=2
meas tran t_eoc3 when v(eoc)=$&vhalf rise=3
meas tran t_eoc4 when v(eoc)=$&vhalf rise=4
let t1 = t_eoc1 + 50n
let t2 = t_eoc2 + 50n
let t3 = t_eoc3 + 50n
let t4 = t_eoc4 + 50n
meas tran code_150mv find code at=$&t1
meas tran code_200mv find code at=$&t2
meas tran code_250mv find code at=$&t3
meas tran code_100mv find code at=$&t4

* power by supply, from the first start to the last end of conversion
let p_bias  = v(vdd) * i(vibias)
let p_ramp  = v(vdd) * i(viramp)
let p_th    = v(vdd) * i(vith)
let p_cmp   = v(vdd) * i(vicmp)
let p_ref   = -v(vref) * i(vref)
let p_bclk  = v(vddd) * i(viclk)
let p_bpd   = v(vddd) * i(vipd)
let p_bstrt = v(vddd) * i(vistart)
let p_bcmp  = v(vddd) * i(vicmpb)
let p_btrk  = v(vddd) * i(vitrack)
let p_brst  = v(vddd) * i(virst)
let p_vdd   = -v(vdd) * i(vdd)
let p_vddd  = -v(vddd) * i(vddd)
meas tran a_bias  avg p_bias  from=22u to=$&t4
meas tran a_ramp  avg p_ramp  from=22u to=$&t4
meas tran a_th    avg p_th    from=22u to=$&t4
meas tran a_cmp   avg p_cmp   from=22u to=$&t4
meas tran a_ref   avg p_ref   from=22u to=$&t4
meas tran a_bclk  avg p_bclk  from=22u to=$&t4
meas tran a_bpd   avg p_bpd   from=22u to=$&t4
meas tran a_bstrt avg p_bstrt from=22u to=$&t4
meas tran a_bcmp  avg p_bcmp  from=22u to=$&t4
meas tran a_btrk  avg p_btrk  from=22u to=$&t4
meas tran a_brst  avg p_brst  from=22u to=$&t4
meas tran a_vdd   avg p_vdd   from=22u to=$&t4
meas tran a_vddd  avg p_vddd  from=22u to=$&t4

* Ramp generator current between clock edges, 25 ns after each edge of two
* clock periods of conversion 3, with the ramp running. The rest of its
* average is drawn at the edges.
meas tran i_ramp_a find i(viramp) at=50.025u
meas tran i_ramp_b find i(viramp) at=50.075u
meas tran i_ramp_c find i(viramp) at=55.025u
meas tran i_ramp_d find i(viramp) at=55.075u

* figures in uW
let bias_uw        = 1e6 * a_bias
let ramp_gen_uw    = 1e6 * a_ramp
let track_hold_uw  = 1e6 * a_th
let comparator_uw  = 1e6 * a_cmp
let reference_uw   = 1e6 * a_ref
let buf_clk_uw     = 1e6 * a_bclk
let buf_pd_uw      = 1e6 * a_bpd
let buf_start_uw   = 1e6 * a_bstrt
let buf_cmp_uw     = 1e6 * a_bcmp
let buf_track_uw   = 1e6 * a_btrk
let buf_rst_uw     = 1e6 * a_brst
let buffers_uw     = buf_clk_uw + buf_pd_uw + buf_start_uw + buf_cmp_uw + buf_track_uw + buf_rst_uw
let analog_uw      = bias_uw + ramp_gen_uw + track_hold_uw + comparator_uw
let total_uw       = analog_uw + reference_uw + buffers_uw
let supplies_uw    = 1e6 * (a_vdd + a_vddd + a_ref)
let ref_current_ua = reference_uw / v(vref)[0]
let window_us      = 1e6 * (t4 - 22u)
let ramp_gen_quiet_uw = 1e6 * v(vdd)[0] * (i_ramp_a + i_ramp_b + i_ramp_c + i_ramp_d) / 4
let t_eoc4_us      = 1e6 * t_eoc4
echo "code_150mv = $&code_150mv"
echo "code_200mv = $&code_200mv"
echo "code_250mv = $&code_250mv"
echo "code_100mv = $&code_100mv"
echo "t_eoc4_us = $&t_eoc4_us"
echo "window_us = $&window_us"
echo "bias_uw = $&bias_uw"
echo "ramp_gen_uw = $&ramp_gen_uw"
echo "track_hold_uw = $&track_hold_uw"
echo "comparator_uw = $&comparator_uw"
echo "ramp_gen_quiet_uw = $&ramp_gen_quiet_uw"
echo "reference_uw = $&reference_uw"
echo "ref_current_ua = $&ref_current_ua"
echo "buf_clk_uw = $&buf_clk_uw"
echo "buf_pd_uw = $&buf_pd_uw"
echo "buf_start_uw = $&buf_start_uw"
echo "buf_cmp_uw = $&buf_cmp_uw"
echo "buf_track_uw = $&buf_track_uw"
echo "buf_rst_uw = $&buf_rst_uw"
echo "buffers_uw = $&buffers_uw"
echo "analog_uw = $&analog_uw"
echo "total_uw = $&total_uw"
echo "supplies_uw = $&supplies_uw"
.endc
.end
