* whalock: analog core, co-simulated logic and the kit buffers between them

.subckt whalock ref_in clk_out rst_n reg_we reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ lock cal_fail band_fail vdd vss

xlogic  ref_clk rst_n fast inwin early pairwin reg_we reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ band_l0 band_l1 band_l2 band_l3 trim_l0 trim_l1 trim_l2 trim_l3 trim_l4
+ gain_l0 gain_l1 gain_l2 gain_l3 n_l0 n_l1 n_l2 n_l3
+ bias_en_l pump_en_l preset_l park_l out_en_l lock cal_fail band_fail state0 state1 state2 state3 vdd vss
+ whalock_logic_cosim

* logic to analog, one kit buffer a line
xbuf_b0   band_l0   vss vss vdd vdd b0      sky130_fd_sc_hd__buf_2
xbuf_b1   band_l1   vss vss vdd vdd b1      sky130_fd_sc_hd__buf_2
xbuf_b2   band_l2   vss vss vdd vdd b2      sky130_fd_sc_hd__buf_2
xbuf_b3   band_l3   vss vss vdd vdd b3      sky130_fd_sc_hd__buf_2
xbuf_t0   trim_l0   vss vss vdd vdd t0      sky130_fd_sc_hd__buf_2
xbuf_t1   trim_l1   vss vss vdd vdd t1      sky130_fd_sc_hd__buf_2
xbuf_t2   trim_l2   vss vss vdd vdd t2      sky130_fd_sc_hd__buf_2
xbuf_t3   trim_l3   vss vss vdd vdd t3      sky130_fd_sc_hd__buf_2
xbuf_t4   trim_l4   vss vss vdd vdd t4      sky130_fd_sc_hd__buf_2
xbuf_g0   gain_l0   vss vss vdd vdd g0      sky130_fd_sc_hd__buf_2
xbuf_g1   gain_l1   vss vss vdd vdd g1      sky130_fd_sc_hd__buf_2
xbuf_g2   gain_l2   vss vss vdd vdd g2      sky130_fd_sc_hd__buf_2
xbuf_g3   gain_l3   vss vss vdd vdd g3      sky130_fd_sc_hd__buf_2
xbuf_n0   n_l0      vss vss vdd vdd n0      sky130_fd_sc_hd__buf_2
xbuf_n1   n_l1      vss vss vdd vdd n1      sky130_fd_sc_hd__buf_2
xbuf_n2   n_l2      vss vss vdd vdd n2      sky130_fd_sc_hd__buf_2
xbuf_n3   n_l3      vss vss vdd vdd n3      sky130_fd_sc_hd__buf_2
xbuf_bias bias_en_l vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf_pump pump_en_l vss vss vdd vdd pump_en sky130_fd_sc_hd__buf_2
xbuf_pre  preset_l  vss vss vdd vdd preset  sky130_fd_sc_hd__buf_2
xbuf_park park_l    vss vss vdd vdd park    sky130_fd_sc_hd__buf_2
xbuf_out  out_en_l  vss vss vdd vdd out_en  sky130_fd_sc_hd__buf_2

xcore   ref_in clk_out ref_clk fast inwin early pairwin vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4
+ g0 g1 g2 g3 n0 n1 n2 n3 bias_en pump_en preset park out_en vdd vss whalock_core
.ends whalock
