* ------------------------------------------------------------------------------
* chertrim_logic.sp    Calibration controller co-simulated through d_cosim
* ------------------------------------------------------------------------------
* Needs build/logic/chertrim_cal.vvp (make logic). $ROOT is replaced by the
* project's root when signoff reads the deck, so the model line holds an
* absolute path and the run folder does not matter.

* ------------------------------------------------------------------ inverter pair
* Standard-cell output stage: inv_1 driving inv_2
.subckt chertrim_logic_buffer in out vin vss
xmn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+     as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xmp1  mid  in   vin  vin  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15
+     as=0.29   ad=0.29   ps=2.58 pd=2.58
xmn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=1.3  l=0.15
+     as=0.377  ad=0.377  ps=3.18 pd=3.18
xmp2  out  mid  vin  vin  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15
+     as=0.58   ad=0.58   ps=4.58 pd=4.58
.ends chertrim_logic_buffer

* ------------------------------------------------------------------ controller
.subckt chertrim_logic vin vss clk en bias_ok vin_ok ref_ok cmp in_band cal trim5
+ trim4 trim3 trim2 trim1 trim0 ready

* input buffers
xbclk   clk      clk_b      vin vss  chertrim_logic_buffer
xben    en       en_b       vin vss  chertrim_logic_buffer
xbbias  bias_ok  bias_ok_b  vin vss  chertrim_logic_buffer
xbvin   vin_ok   vin_ok_b   vin vss  chertrim_logic_buffer
xbref   ref_ok   ref_ok_b   vin vss  chertrim_logic_buffer
xbcmp   cmp      cmp_b      vin vss  chertrim_logic_buffer
xbband  in_band  in_band_b  vin vss  chertrim_logic_buffer

* One threshold with no band between in_low and in_high. A band gives each
* edge a pass through X, and Verilog counts 0 to X and X to 1 as two posedges.
aadc  [%vd(clk_b vss) %vd(en_b vss) %vd(bias_ok_b vss) %vd(vin_ok_b vss)
+      %vd(ref_ok_b vss) %vd(cmp_b vss) %vd(in_band_b vss)]
+     [d_clk d_en d_bias_ok d_vin_ok d_ref_ok d_cmp d_in_band]  chertrim_logic_adc
.model chertrim_logic_adc  adc_bridge  in_low=0.8 in_high=0.8

* Port order follows the module, inputs then outputs, vectors MSB first
acal  [d_clk d_en d_bias_ok d_vin_ok d_ref_ok d_cmp d_in_band]
+     [d_cal d_ready d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+     chertrim_logic_rtl
.model chertrim_logic_rtl  d_cosim  simulation="ivlng"
+     sim_args=["$ROOT/build/logic/chertrim_cal.vvp"]

adac  [d_cal d_ready d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+     [%vd(cal_l vss) %vd(ready_l vss) %vd(trim5_l vss) %vd(trim4_l vss)
+      %vd(trim3_l vss) %vd(trim2_l vss) %vd(trim1_l vss) %vd(trim0_l vss)]
+     chertrim_logic_dac
.model chertrim_logic_dac  dac_bridge  out_low=0 out_high=1.8 out_undef=0.9
+     t_rise=1n t_fall=1n

* output buffers
xocal    cal_l    cal    vin vss  chertrim_logic_buffer
xoready  ready_l  ready  vin vss  chertrim_logic_buffer
xotrim5  trim5_l  trim5  vin vss  chertrim_logic_buffer
xotrim4  trim4_l  trim4  vin vss  chertrim_logic_buffer
xotrim3  trim3_l  trim3  vin vss  chertrim_logic_buffer
xotrim2  trim2_l  trim2  vin vss  chertrim_logic_buffer
xotrim1  trim1_l  trim1  vin vss  chertrim_logic_buffer
xotrim0  trim0_l  trim0  vin vss  chertrim_logic_buffer

.ends chertrim_logic
