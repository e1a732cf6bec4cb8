.subckt dwa t0 t1 t2 t3 t4 t5 t6 ck rst_n u0 u1 u2 u3 u4 u5 u6 dvdd dvss params: clk_to_out=7.28n

* INPUT BRIDGES
* Inputs switch at half of dvdd. The 1 ps input delay keeps every bridge delay explicit.
.model dwa_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p)
ain [rst_n ck t6 t5 t4 t3 t2 t1 t0] [d_rst_n d_ck d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] dwa_in

* LOGIC
* One delay stands for the slowest path from a clock or input edge to a settled output.
.model dwa_logic d_cosim(simulation="$ROOT/build/dwa/dwa.so" delay={clk_to_out})
alogic [d_rst_n d_ck d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_u0] dwa_logic

* OUTPUT BRIDGES
.model dwa_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f t_rise=100p t_fall=100p)
aout [d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_u0] [u6 u5 u4 u3 u2 u1 u0] dwa_out

.ends
