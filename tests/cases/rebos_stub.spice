* REBOS analog top stub: the level shifters as transistors, the rest behavioural
* sign high when the trim code exceeds 37; bias_ok about 6 us after en_h; VOUT 1.2 V once unparked
* smooth steps (tanh) throughout: hard steps on noisy nodes chatter and stall the time step

.subckt rebos VDD33 VSS VOUT VDD12 en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 sign bias_ok
.func hi(x, w) {0.5*(1 + tanh(x/w))}
Xu_en VDD33 VSS VDD12 en en_h lvl_up
Xu_cal VDD33 VSS VDD12 cal cal_h lvl_up
Xu_eq VDD33 VSS VDD12 eq eq_h lvl_up
Xu_park VDD33 VSS VDD12 park park_h lvl_up
Xu_t0 VDD33 VSS VDD12 trim0 t0_h lvl_up
Xu_t1 VDD33 VSS VDD12 trim1 t1_h lvl_up
Xu_t2 VDD33 VSS VDD12 trim2 t2_h lvl_up
Xu_t3 VDD33 VSS VDD12 trim3 t3_h lvl_up
Xu_t4 VDD33 VSS VDD12 trim4 t4_h lvl_up
Xu_t5 VDD33 VSS VDD12 trim5 t5_h lvl_up
Ct0 t0_h VSS 0.2p
Ct1 t1_h VSS 0.2p
Ct2 t2_h VSS 0.2p
Ct3 t3_h VSS 0.2p
Ct4 t4_h VSS 0.2p
Ct5 t5_h VSS 0.2p

* code read from the trim lines
Bcode code VSS V = hi(v(t0_h)-{vdd/2}, 0.1) + 2*hi(v(t1_h)-{vdd/2}, 0.1) + 4*hi(v(t2_h)-{vdd/2}, 0.1)
+ + 8*hi(v(t3_h)-{vdd/2}, 0.1) + 16*hi(v(t4_h)-{vdd/2}, 0.1) + 32*hi(v(t5_h)-{vdd/2}, 0.1)

* comparator: sign_h about 0.3 us after the code changes
Bs s_raw VSS V = {vdd}*hi(v(code)-37.5, 0.05)
Rs s_raw sign_h 1Meg
Cs sign_h VSS 0.3p
Xd_sign VDD33 VSS VDD12 sign_h sign lvl_down

* bias: present about 6 us after en_h, with VDD33 above 2.7 V
Rb en_h b_rc 1Meg
Cb b_rc VSS 5p
Bbok bok_r VSS V = {vdd}*hi(v(b_rc)-{0.7*vdd}, 0.05)*hi(v(VDD33)-2.7, 0.05)
Rbok bok_r bias_ok_h 10k
Cbok bias_ok_h VSS 1p
Xd_bok VDD33 VSS VDD12 bias_ok_h bias_ok lvl_down

* output: 1.2 V once the parks open, 1 us rise
Bv v_raw VSS V = 1.2*hi({vdd/2}-v(park_h), 0.1)*hi(v(en_h)-{vdd/2}, 0.1)
Rv v_raw VOUT 10k
Cv VOUT VSS 100p
.ends
