* Control logic co-simulation demo

.param vdd=0.7

* Drive the logic clock and reset
Vclk clk_div 0 pulse(0 {vdd} 0 20p 20p 3.313n 6.6667n)
Vrst rst_n 0 pwl(0 0 18n 0 18.02n {vdd})
Vlow low 0 0

* Convert the analog inputs
abridge_in [clk_div rst_n low low low low low low]
+ [d_clk_div d_rst_n d_late d_early d_late_w d_early_w d_above d_below] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Run the control logic in Icarus
actrl [d_clk_div d_rst_n d_late d_early d_late_w d_early_w d_above d_below]
+ [d_band1 d_band2 d_band3 d_band4 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_pfd_en d_cp_en d_line_en d_bias_en d_out_en d_lock d_stby_req] logic_top
.model logic_top d_cosim simulation="ivlng" delay=10p
+ sim_args=["loop_top.vvp" "+band=2" "+dac=165" "+wake=20"]

* Convert the logic outputs
abridge_out [d_band1 d_band2 d_band3 d_band4 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_pfd_en d_cp_en d_line_en d_bias_en d_out_en d_lock d_stby_req]
+ [band1 band2 band3 band4 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ pfd_en cp_en line_en bias_en out_en lock stby_req] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

.control
tran 5p 300n

* Read the codes at the end of the run
meas tran band1_end find v(band1) at=295n
meas tran band2_end find v(band2) at=295n
meas tran band3_end find v(band3) at=295n
meas tran band4_end find v(band4) at=295n
meas tran dac7_end find v(dac7) at=295n
meas tran dac6_end find v(dac6) at=295n
meas tran dac5_end find v(dac5) at=295n
meas tran dac4_end find v(dac4) at=295n
meas tran dac3_end find v(dac3) at=295n
meas tran dac2_end find v(dac2) at=295n
meas tran dac1_end find v(dac1) at=295n
meas tran dac0_end find v(dac0) at=295n

* Time the enables, the wake and LOCK
meas tran pfd_en_rise when v(pfd_en)=0.35 rise=1
meas tran line_en_rise when v(line_en)=0.35 rise=1
meas tran stby_req_fall when v(stby_req)=0.35 fall=1
meas tran lock_rise when v(lock)=0.35 rise=1

* Decode and report
let half = 0.35
let band_code = (band1_end gt half) + (band2_end gt half) + (band3_end gt half) + (band4_end gt half)
let dac_code = 128*(dac7_end gt half) + 64*(dac6_end gt half) + 32*(dac5_end gt half)
+ + 16*(dac4_end gt half) + 8*(dac3_end gt half) + 4*(dac2_end gt half)
+ + 2*(dac1_end gt half) + (dac0_end gt half)
print band_code dac_code
print pfd_en_rise line_en_rise stby_req_fall lock_rise
.endc

.end
