* Sequencer co-simulation
.subckt seq_cosim vdd vss clk rst_n enable trim_in2 trim_in1 trim_in0
+ bias_en fg_rst clamp ready trim2 trim1 trim0

* Icarus model of mudif_seq
* The delay stands for a standard cell's clock-to-output time.
.model seq_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/mudif_seq.vvp"] delay=300p

* Sample the bench pins at mid-supply
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ain [%vd(clk vss) %vd(rst_n vss) %vd(enable vss) %vd(trim_in2 vss) %vd(trim_in1 vss) %vd(trim_in0 vss)]
+ [d_clk d_rst_n d_enable d_trim_in2 d_trim_in1 d_trim_in0] seq_in

* Run the sequencer
* Port order follows the module, inputs first, and a bus enters MSB first.
aseq [d_clk d_rst_n d_enable d_trim_in2 d_trim_in1 d_trim_in0]
+ [d_bias_en d_fg_rst d_clamp d_ready d_trim2 d_trim1 d_trim0] seq_logic

* Hold the sleep state while rst_n is low
* d_cosim starts every output at zero, and Icarus misses the reset edge at time
* zero, so the operating point and the first clock period would otherwise see
* fg_rst and clamp low. These gates copy the asynchronous reset of the RTL.
.model seq_and d_and rise_delay=10p fall_delay=10p input_load=1f
.model seq_or d_or rise_delay=10p fall_delay=10p input_load=1f
abias_en_gate [d_bias_en d_rst_n] g_bias_en seq_and
aready_gate [d_ready d_rst_n] g_ready seq_and
afg_rst_gate [d_fg_rst ~d_rst_n] g_fg_rst seq_or
aclamp_gate [d_clamp ~d_rst_n] g_clamp seq_or

* Drive the outputs from the rails
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=200p t_fall=200p
aout [g_bias_en g_fg_rst g_clamp g_ready d_trim2 d_trim1 d_trim0]
+ [%vd(s_bias_en vss) %vd(s_fg_rst vss) %vd(s_clamp vss) %vd(s_ready vss)
+ %vd(s_trim2 vss) %vd(s_trim1 vss) %vd(s_trim0 vss)] seq_out

* Output impedance of a small cell
rbias_en s_bias_en bias_en 1k
rfg_rst s_fg_rst fg_rst 1k
rclamp s_clamp clamp 1k
rready s_ready ready 1k
rtrim2 s_trim2 trim2 1k
rtrim1 s_trim1 trim1 1k
rtrim0 s_trim0 trim0 1k
.ends seq_cosim
