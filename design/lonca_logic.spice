.subckt lonca_logic clk rst_n outp outn sample cal comp_en
+ hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vdd vss

* input loads
xin_clk clk_buf clk vdd vss sg13g2_buf_2
xin_rst rst_buf rst_n vdd vss sg13g2_buf_1
xin_outp outp_buf outp vdd vss sg13g2_buf_1
xin_outn outn_buf outn vdd vss sg13g2_buf_1

ain [clk_buf rst_buf outp_buf outn_buf] [d_clk d_rst d_outp d_outn] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* node order follows the ports of the verilated wrapper, most significant bit first
* inputs in[3:0], then outputs monitor[11:0] and out[26:0]
asar [d_outn d_outp d_rst d_clk]
+ [d_cal_done d_valid d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0 d_comp_en d_cal d_sample] lonca_cosim

* the d_cosim delay stands for the flop's clock-to-q
.model lonca_cosim d_cosim simulation="$ROOT/build/cosim/lonca_cosim.so" delay=200p

aobserve [d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid d_cal_done]
+ [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done] logic_out
adrive [d_sample d_cal d_comp_en d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0
+ d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [a_sample a_cal a_comp_en a_hi8 a_hi7 a_hi6 a_hi5 a_hi4 a_hi3 a_hi2 a_hi1 a_hi0
+ a_lo8 a_lo7 a_lo6 a_lo5 a_lo4 a_lo3 a_lo2 a_lo1 a_lo0 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* output buffers
xout_sample sample a_sample vdd vss sg13g2_buf_2
xout_cal cal a_cal vdd vss sg13g2_buf_2
xout_comp_en comp_en a_comp_en vdd vss sg13g2_buf_2
xout_hi8 hi8 a_hi8 vdd vss sg13g2_buf_2
xout_hi7 hi7 a_hi7 vdd vss sg13g2_buf_2
xout_hi6 hi6 a_hi6 vdd vss sg13g2_buf_2
xout_hi5 hi5 a_hi5 vdd vss sg13g2_buf_2
xout_hi4 hi4 a_hi4 vdd vss sg13g2_buf_2
xout_hi3 hi3 a_hi3 vdd vss sg13g2_buf_2
xout_hi2 hi2 a_hi2 vdd vss sg13g2_buf_2
xout_hi1 hi1 a_hi1 vdd vss sg13g2_buf_2
xout_hi0 hi0 a_hi0 vdd vss sg13g2_buf_2
xout_lo8 lo8 a_lo8 vdd vss sg13g2_buf_2
xout_lo7 lo7 a_lo7 vdd vss sg13g2_buf_2
xout_lo6 lo6 a_lo6 vdd vss sg13g2_buf_2
xout_lo5 lo5 a_lo5 vdd vss sg13g2_buf_2
xout_lo4 lo4 a_lo4 vdd vss sg13g2_buf_2
xout_lo3 lo3 a_lo3 vdd vss sg13g2_buf_2
xout_lo2 lo2 a_lo2 vdd vss sg13g2_buf_2
xout_lo1 lo1 a_lo1 vdd vss sg13g2_buf_2
xout_lo0 lo0 a_lo0 vdd vss sg13g2_buf_2
xout_trim5 trim5 a_trim5 vdd vss sg13g2_buf_2
xout_trim4 trim4 a_trim4 vdd vss sg13g2_buf_2
xout_trim3 trim3 a_trim3 vdd vss sg13g2_buf_2
xout_trim2 trim2 a_trim2 vdd vss sg13g2_buf_2
xout_trim1 trim1 a_trim1 vdd vss sg13g2_buf_2
xout_trim0 trim0 a_trim0 vdd vss sg13g2_buf_2
.ends
