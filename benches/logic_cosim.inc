.subckt wur_logic_cosim vdd vss clk en_seq code0 code1 code2 code3 dout
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match

* PIN BRIDGES
apins [clk en_seq code3 code2 code1 code0 dout
+ addr15 addr14 addr13 addr12 addr11 addr10 addr9 addr8 addr7 addr6 addr5 addr4 addr3 addr2 addr1 addr0 tol1 tol0]
+ [d_clk d_en_seq d_code3 d_code2 d_code1 d_code0 d_dout
+ d_addr15 d_addr14 d_addr13 d_addr12 d_addr11 d_addr10 d_addr9 d_addr8
+ d_addr7 d_addr6 d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_tol1 d_tol0] half_supply
.model half_supply adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ICARUS IMAGE
* Vector ports enter and leave most significant bit first. d_cosim drives every
* output low until the first event, which is the reset level of each of them.
alogic [d_clk d_en_seq d_code3 d_code2 d_code1 d_code0 d_dout
+ d_addr15 d_addr14 d_addr13 d_addr12 d_addr11 d_addr10 d_addr9 d_addr8
+ d_addr7 d_addr6 d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_tol1 d_tol0]
+ [d_bias_en d_rst1_n d_rst2_n d_trim3 d_trim2 d_trim1 d_trim0 d_comp_en d_valid d_match] logic_image
.model logic_image d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/wur_logic.vvp"]

* OUTPUT BRIDGES
aouts [d_bias_en d_rst1_n d_rst2_n d_trim0 d_trim1 d_trim2 d_trim3 d_comp_en d_valid d_match]
+ [a_bias_en a_rst1_n a_rst2_n a_trim0 a_trim1 a_trim2 a_trim3 a_comp_en a_valid a_match] flop_edge
.model flop_edge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* KIT BUFFERS
xbias_en bias_en a_bias_en vdd vss sg13g2_buf_1
xrst1 rst1_n a_rst1_n vdd vss sg13g2_buf_1
xrst2 rst2_n a_rst2_n vdd vss sg13g2_buf_1
xtrim0 trim0 a_trim0 vdd vss sg13g2_buf_1
xtrim1 trim1 a_trim1 vdd vss sg13g2_buf_1
xtrim2 trim2 a_trim2 vdd vss sg13g2_buf_1
xtrim3 trim3 a_trim3 vdd vss sg13g2_buf_1
xcomp_en comp_en a_comp_en vdd vss sg13g2_buf_1
xvalid valid a_valid vdd vss sg13g2_buf_1
xmatch match a_match vdd vss sg13g2_buf_1

.ends
