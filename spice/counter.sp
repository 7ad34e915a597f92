.subckt counter vdd vss clk tap ref nsel1 nsel0 restart inj_en sel fb wire=0.15f

* CLOCK BUFFERS
* The count advances on clk falling edges and the window flop on tap rising edges, so the window data
* has over half a period to settle and en changes only while tap is high.
Mck1p clk_a clk vdd vdd pmos_rvt l=20n nfin=2   ; only gate on the ring node
Mck1n clk_a clk vss vss nmos_rvt l=20n nfin=2
Mck2p clk_b clk_a vdd vdd pmos_rvt l=20n nfin=4
Mck2n clk_b clk_a vss vss nmos_rvt l=20n nfin=4
Mck3p ck_pre clk_b vdd vdd pmos_rvt l=20n nfin=8   ; eight clock gates, sharp edges for TSPC
Mck3n ck_pre clk_b vss vss nmos_rvt l=20n nfin=8

* Tap delay
Mtk1p tap_b tap vdd vdd pmos_rvt l=20n nfin=4
Mtk1n tap_b tap vss vss nmos_rvt l=20n nfin=4
Mtk2p tap_c tap_b vdd vdd pmos_rvt l=20n nfin=3
Mtk2n tap_c tap_b vss vss nmos_rvt l=20n nfin=3
Mtk3p tap_d tap_c vdd vdd pmos_rvt l=20n nfin=5   ; also drives the select gate
Mtk3n tap_d tap_c vss vss nmos_rvt l=20n nfin=5
Mtk4p ck_en tap_d vdd vdd pmos_rvt l=20n nfin=5
Mtk4n ck_en tap_d vss vss nmos_rvt l=20n nfin=5

* Window opening tap
* A separate inverter drives only the window's pull-down, so the sel rise does not wait on the
* tap_b load of the closing chain. Its 8 fins add little to the delay line's first stage.
Mto1p tap_open tap vdd vdd pmos_rvt l=20n nfin=6   ; skewed P for the sel rise
Mto1n tap_open tap vss vss nmos_rvt l=20n nfin=2

* Reference
Mrk1p ref_b ref vdd vdd pmos_rvt l=20n nfin=2
Mrk1n ref_b ref vss vss nmos_rvt l=20n nfin=2
Mrk2p ref_d ref_b vdd vdd pmos_rvt l=20n nfin=2
Mrk2n ref_d ref_b vss vss nmos_rvt l=20n nfin=2

* RESTART
* The latch holds restart until the first ref falling edge after it drops.
Mrl1p rl_s1 restart vdd vdd pmos_rvt l=20n nfin=2
Mrl2p hold_b ref_d rl_s1 vdd pmos_rvt l=20n nfin=2
Mrl1n hold_b ref_b rl_s2 vss nmos_rvt l=20n nfin=2
Mrl2n rl_s2 restart vss vss nmos_rvt l=20n nfin=2
Mrl3p hold hold_b vdd vdd pmos_rvt l=20n nfin=2
Mrl3n hold hold_b vss vss nmos_rvt l=20n nfin=2
Mrl4p rl_s3 hold vdd vdd pmos_rvt l=20n nfin=1
Mrl5p hold_b ref_b rl_s3 vdd pmos_rvt l=20n nfin=1
Mrl4n hold_b ref_d rl_s4 vss nmos_rvt l=20n nfin=1
Mrl5n rl_s4 hold vss vss nmos_rvt l=20n nfin=1

* Reset hold on tap
* Internal reset stays asserted while tap is high, so it is released only with the ring at rest and
* tap low, whatever the phase of restart against ref.
Mrs1n rst_b rst rs_s1 vss nmos_rvt l=20n nfin=2
Mrs2n rs_s1 ck_en vss vss nmos_rvt l=20n nfin=2
Mrs3n rst_b restart vss vss nmos_rvt l=20n nfin=2
Mrs4n rst_b hold vss vss nmos_rvt l=20n nfin=2
Mrs1p rs_s2 rst vdd vdd pmos_rvt l=20n nfin=3
Mrs2p rs_s2 ck_en vdd vdd pmos_rvt l=20n nfin=3
Mrs3p rs_s3 restart rs_s2 vdd pmos_rvt l=20n nfin=3
Mrs4p rst_b hold rs_s3 vdd pmos_rvt l=20n nfin=3
Mrs5p rst rst_b vdd vdd pmos_rvt l=20n nfin=3
Mrs5n rst rst_b vss vss nmos_rvt l=20n nfin=3
Mrs6p rst_n rst vdd vdd pmos_rvt l=20n nfin=3
Mrs6n rst_n rst vss vss nmos_rvt l=20n nfin=3

* PRESCALER
* Two-bit Johnson counter (a, b) on ck_pre: 00, 10, 11, 01.
* Every flop has a weak keeper on its third stage because the ring rests for up to 2 ns during restart.
* Reset pulls the second stage low through its clocked foot, so it never fights the precharge.
* Bit a
Mpa_p1 pa_s1 pb_b vdd vdd pmos_rvt l=20n nfin=2
Mpa_p2 pa_x ck_pre pa_s1 vdd pmos_rvt l=20n nfin=2
Mpa_n1 pa_x pb_b vss vss nmos_rvt l=20n nfin=2
Mpa_p3 pa_y ck_pre vdd vdd pmos_rvt l=20n nfin=2
Mpa_n2 pa_y pa_x pa_s2 vss nmos_rvt l=20n nfin=3
Mpa_n3 pa_s2 ck_pre vss vss nmos_rvt l=20n nfin=3
Mpa_nr pa_y rst pa_s2 vss nmos_rvt l=20n nfin=2
Mpa_p4 pa_b pa_y vdd vdd pmos_rvt l=20n nfin=3
Mpa_n4 pa_b ck_pre pa_s3 vss nmos_rvt l=20n nfin=2
Mpa_n5 pa_s3 pa_y vss vss nmos_rvt l=20n nfin=2
Mpa_pr pa_b rst_n vdd vdd pmos_rvt l=20n nfin=2
Mpa_p5 pa pa_b vdd vdd pmos_rvt l=20n nfin=2
Mpa_n6 pa pa_b vss vss nmos_rvt l=20n nfin=2
Mpa_pk pa_b pa vdd vdd pmos_rvt l=40n nfin=1   ; weak, the third stage must win
Mpa_nk pa_b pa vss vss nmos_rvt l=40n nfin=1

* Bit b
Mpb_p1 pb_s1 pa vdd vdd pmos_rvt l=20n nfin=2
Mpb_p2 pb_x ck_pre pb_s1 vdd pmos_rvt l=20n nfin=2
Mpb_n1 pb_x pa vss vss nmos_rvt l=20n nfin=2
Mpb_p3 pb_y ck_pre vdd vdd pmos_rvt l=20n nfin=2
Mpb_n2 pb_y pb_x pb_s2 vss nmos_rvt l=20n nfin=3
Mpb_n3 pb_s2 ck_pre vss vss nmos_rvt l=20n nfin=3
Mpb_nr pb_y rst pb_s2 vss nmos_rvt l=20n nfin=2
Mpb_p4 pb_b pb_y vdd vdd pmos_rvt l=20n nfin=3
Mpb_n4 pb_b ck_pre pb_s3 vss nmos_rvt l=20n nfin=2
Mpb_n5 pb_s3 pb_y vss vss nmos_rvt l=20n nfin=2
Mpb_pr pb_b rst_n vdd vdd pmos_rvt l=20n nfin=2
Mpb_p5 pb pb_b vdd vdd pmos_rvt l=20n nfin=2
Mpb_n6 pb pb_b vss vss nmos_rvt l=20n nfin=2
Mpb_pk pb_b pb vdd vdd pmos_rvt l=40n nfin=1
Mpb_nk pb_b pb vss vss nmos_rvt l=40n nfin=1

* DIVIDER CLOCK
Mcd1p ck_div_b pa vdd vdd pmos_rvt l=20n nfin=2
Mcd1n ck_div_b pa vss vss nmos_rvt l=20n nfin=2
Mcd2p ck_div ck_div_b vdd vdd pmos_rvt l=20n nfin=4
Mcd2n ck_div ck_div_b vss vss nmos_rvt l=20n nfin=4

* MODE SELECT
* nsel = 3 selects the divide by 5 and so gives N = 20.
Mms1p ms_s1 nsel1 vdd vdd pmos_rvt l=20n nfin=2
Mms2p div3 nsel0 ms_s1 vdd pmos_rvt l=20n nfin=2
Mms1n div3 nsel1 vss vss nmos_rvt l=20n nfin=1
Mms2n div3 nsel0 vss vss nmos_rvt l=20n nfin=1

* DIVIDE BY 3, 4 OR 5
* Shift register q1, q2, q3 on ck_div with q1 <= NOT(q2 OR (nsel1 AND q3) OR (div3 AND q1)).
* The first flop stores NOT q1, so restart leaves q1 q2 q3 = 100, the terminal state.
* Next state logic
Mf5_1p fold5_b nsel1 vdd vdd pmos_rvt l=20n nfin=1
Mf5_2p fold5_b q3 vdd vdd pmos_rvt l=20n nfin=1
Mf5_1n fold5_b nsel1 f5_s vss nmos_rvt l=20n nfin=2
Mf5_2n f5_s q3 vss vss nmos_rvt l=20n nfin=2
Mf3_1p fold3_b div3 vdd vdd pmos_rvt l=20n nfin=1
Mf3_2p fold3_b q1 vdd vdd pmos_rvt l=20n nfin=1
Mf3_1n fold3_b div3 f3_s vss nmos_rvt l=20n nfin=2
Mf3_2n f3_s q1 vss vss nmos_rvt l=20n nfin=2
Mnx1p q1_next_b q2_b vdd vdd pmos_rvt l=20n nfin=1
Mnx2p q1_next_b fold5_b vdd vdd pmos_rvt l=20n nfin=1
Mnx3p q1_next_b fold3_b vdd vdd pmos_rvt l=20n nfin=1
Mnx1n q1_next_b q2_b nx_s1 vss nmos_rvt l=20n nfin=2
Mnx2n nx_s1 fold5_b nx_s2 vss nmos_rvt l=20n nfin=2
Mnx3n nx_s2 fold3_b vss vss nmos_rvt l=20n nfin=2

* Flop q1, stored inverted
Md1_p1 d1_s1 q1_next_b vdd vdd pmos_rvt l=20n nfin=2
Md1_p2 d1_x ck_div d1_s1 vdd pmos_rvt l=20n nfin=2
Md1_n1 d1_x q1_next_b vss vss nmos_rvt l=20n nfin=2
Md1_p3 d1_y ck_div vdd vdd pmos_rvt l=20n nfin=2
Md1_n2 d1_y d1_x d1_s2 vss nmos_rvt l=20n nfin=3
Md1_n3 d1_s2 ck_div vss vss nmos_rvt l=20n nfin=3
Md1_nr d1_y rst d1_s2 vss nmos_rvt l=20n nfin=2
Md1_p4 q1 d1_y vdd vdd pmos_rvt l=20n nfin=3
Md1_n4 q1 ck_div d1_s3 vss nmos_rvt l=20n nfin=2
Md1_n5 d1_s3 d1_y vss vss nmos_rvt l=20n nfin=2
Md1_pr q1 rst_n vdd vdd pmos_rvt l=20n nfin=2
Md1_p5 q1_b q1 vdd vdd pmos_rvt l=20n nfin=2
Md1_n6 q1_b q1 vss vss nmos_rvt l=20n nfin=2
Md1_pk q1 q1_b vdd vdd pmos_rvt l=40n nfin=1
Md1_nk q1 q1_b vss vss nmos_rvt l=40n nfin=1

* Flop q2
Md2_p1 d2_s1 q1 vdd vdd pmos_rvt l=20n nfin=2
Md2_p2 d2_x ck_div d2_s1 vdd pmos_rvt l=20n nfin=2
Md2_n1 d2_x q1 vss vss nmos_rvt l=20n nfin=2
Md2_p3 d2_y ck_div vdd vdd pmos_rvt l=20n nfin=2
Md2_n2 d2_y d2_x d2_s2 vss nmos_rvt l=20n nfin=3
Md2_n3 d2_s2 ck_div vss vss nmos_rvt l=20n nfin=3
Md2_nr d2_y rst d2_s2 vss nmos_rvt l=20n nfin=2
Md2_p4 q2_b d2_y vdd vdd pmos_rvt l=20n nfin=3
Md2_n4 q2_b ck_div d2_s3 vss nmos_rvt l=20n nfin=2
Md2_n5 d2_s3 d2_y vss vss nmos_rvt l=20n nfin=2
Md2_pr q2_b rst_n vdd vdd pmos_rvt l=20n nfin=2
Md2_p5 q2 q2_b vdd vdd pmos_rvt l=20n nfin=2
Md2_n6 q2 q2_b vss vss nmos_rvt l=20n nfin=2
Md2_pk q2_b q2 vdd vdd pmos_rvt l=40n nfin=1
Md2_nk q2_b q2 vss vss nmos_rvt l=40n nfin=1

* Flop q3
Md3_p1 d3_s1 q2 vdd vdd pmos_rvt l=20n nfin=2
Md3_p2 d3_x ck_div d3_s1 vdd pmos_rvt l=20n nfin=2
Md3_n1 d3_x q2 vss vss nmos_rvt l=20n nfin=2
Md3_p3 d3_y ck_div vdd vdd pmos_rvt l=20n nfin=2
Md3_n2 d3_y d3_x d3_s2 vss nmos_rvt l=20n nfin=3
Md3_n3 d3_s2 ck_div vss vss nmos_rvt l=20n nfin=3
Md3_nr d3_y rst d3_s2 vss nmos_rvt l=20n nfin=2
Md3_p4 q3_b d3_y vdd vdd pmos_rvt l=20n nfin=3
Md3_n4 q3_b ck_div d3_s3 vss nmos_rvt l=20n nfin=2
Md3_n5 d3_s3 d3_y vss vss nmos_rvt l=20n nfin=2
Md3_pr q3_b rst_n vdd vdd pmos_rvt l=20n nfin=2
Md3_p5 q3 q3_b vdd vdd pmos_rvt l=20n nfin=2
Md3_n6 q3 q3_b vss vss nmos_rvt l=20n nfin=2
Md3_pk q3_b q3 vdd vdd pmos_rvt l=40n nfin=1
Md3_nk q3_b q3 vss vss nmos_rvt l=40n nfin=1

* FEEDBACK OUTPUT
Mfbp fb q2_b vdd vdd pmos_rvt l=20n nfin=3
Mfbn fb q2_b vss vss nmos_rvt l=20n nfin=3

* WINDOW DECODE
* term is high in the divider's terminal state when injection is enabled. The window flop is loaded
* with NOT(NOT a AND b AND term), so en is high from the tap rising edge of cycle N-1 to that of
* cycle N after the injected edge.
* Terminal state
Mie1p inj_en_b inj_en vdd vdd pmos_rvt l=20n nfin=1
Mie1n inj_en_b inj_en vss vss nmos_rvt l=20n nfin=1
Mtm1p tm_s1 q1_b vdd vdd pmos_rvt l=20n nfin=3
Mtm2p tm_s2 q2 tm_s1 vdd pmos_rvt l=20n nfin=3
Mtm3p term inj_en_b tm_s2 vdd pmos_rvt l=20n nfin=3
Mtm1n term q1_b vss vss nmos_rvt l=20n nfin=1
Mtm2n term q2 vss vss nmos_rvt l=20n nfin=1
Mtm3n term inj_en_b vss vss nmos_rvt l=20n nfin=1
* Window data
Mwd1p en_next_b pa_b vdd vdd pmos_rvt l=20n nfin=1
Mwd2p en_next_b pb vdd vdd pmos_rvt l=20n nfin=1
Mwd3p en_next_b term vdd vdd pmos_rvt l=20n nfin=1
Mwd1n en_next_b pa_b wd_s1 vss nmos_rvt l=20n nfin=3
Mwd2n wd_s1 pb wd_s2 vss nmos_rvt l=20n nfin=3
Mwd3n wd_s2 term vss vss nmos_rvt l=20n nfin=3

* WINDOW FLOP
Men_p1 en_s1 en_next_b vdd vdd pmos_rvt l=20n nfin=2
Men_p2 en_x ck_en en_s1 vdd pmos_rvt l=20n nfin=2
Men_n1 en_x en_next_b vss vss nmos_rvt l=20n nfin=2
Men_p3 en_y ck_en vdd vdd pmos_rvt l=20n nfin=2
Men_n2 en_y en_x en_s2 vss nmos_rvt l=20n nfin=3
Men_n3 en_s2 ck_en vss vss nmos_rvt l=20n nfin=3
Men_nr en_y rst en_s2 vss nmos_rvt l=20n nfin=2
Men_p4 en en_y vdd vdd pmos_rvt l=20n nfin=3
Men_n4 en ck_en en_s3 vss nmos_rvt l=20n nfin=2
Men_n5 en_s3 en_y vss vss nmos_rvt l=20n nfin=2
Men_pr en rst_n vdd vdd pmos_rvt l=20n nfin=2
Men_p5 en_b en vdd vdd pmos_rvt l=20n nfin=2
Men_n6 en_b en vss vss nmos_rvt l=20n nfin=2
Men_pk en en_b vdd vdd pmos_rvt l=40n nfin=1
Men_nk en en_b vss vss nmos_rvt l=40n nfin=1

* SELECT GATE
* sel = (inj_en AND rst) OR (armed AND (tap_open OR tap_d)), with armed = en AND inj_en. tap_open OR
* tap_d is NOT tap stretched by two gates, so sel rises three gates after tap falls, which lets the
* mux hand over before a reference T/8 early, and falls five gates after tap rises. The last gate is
* a NAND so that a single device lifts sel.
* en and inj_en are merged ahead of the window gate because a three-high pull-down on win_b made sel
* rise too late at ss and 5 GHz. inj_en low still forces sel low with no ring edge, two gates later,
* because a reference stopped low stops tap as well. The logic asserts restart only with inj_en high,
* so inj_en low takes priority over restart.
Mar1p armed_b en vdd vdd pmos_rvt l=20n nfin=2
Mar2p armed_b inj_en vdd vdd pmos_rvt l=20n nfin=2
Mar1n armed_b en ar_s vss nmos_rvt l=20n nfin=2
Mar2n ar_s inj_en vss vss nmos_rvt l=20n nfin=2
Mar3p armed armed_b vdd vdd pmos_rvt l=20n nfin=4
Mar3n armed armed_b vss vss nmos_rvt l=20n nfin=4

Mwb1n win_b tap_open wb_s1 vss nmos_rvt l=20n nfin=12   ; opens the window
Mwb2n win_b tap_d wb_s1 vss nmos_rvt l=20n nfin=2
Mwb3n wb_s1 armed vss vss nmos_rvt l=20n nfin=20   ; static during both sel edges
Mwb1p win_b armed vdd vdd pmos_rvt l=20n nfin=2
Mwb3p wb_s3 tap_d vdd vdd pmos_rvt l=20n nfin=12   ; closes the window
Mwb4p win_b tap_b wb_s3 vdd pmos_rvt l=20n nfin=12

* Restart for sel, rst AND inj_en
Mrsel1p rsel_b rst vdd vdd pmos_rvt l=20n nfin=2
Mrsel2p rsel_b inj_en vdd vdd pmos_rvt l=20n nfin=2
Mrsel1n rsel_b rst rsel_s vss nmos_rvt l=20n nfin=2
Mrsel2n rsel_s inj_en vss vss nmos_rvt l=20n nfin=2

Msl1p sel win_b vdd vdd pmos_rvt l=20n nfin=16   ; mux select and PFD gates
Msl2p sel rsel_b vdd vdd pmos_rvt l=20n nfin=4
Msl1n sel win_b sl_s1 vss nmos_rvt l=20n nfin=16
Msl2n sl_s1 rsel_b vss vss nmos_rvt l=20n nfin=20   ; static

* WIRE LOADS
cw_clk_a clk_a vss {wire*cscale}
cw_clk_b clk_b vss {wire*cscale}
cw_ck_pre ck_pre vss {wire*cscale}
cw_tap_b tap_b vss {wire*cscale}
cw_tap_c tap_c vss {wire*cscale}
cw_tap_d tap_d vss {wire*cscale}
cw_tap_open tap_open vss {wire*cscale}
cw_ck_en ck_en vss {wire*cscale}
cw_ref_b ref_b vss {wire*cscale}
cw_ref_d ref_d vss {wire*cscale}
cw_rl_s1 rl_s1 vss {wire*cscale}
cw_rl_s2 rl_s2 vss {wire*cscale}
cw_rl_s3 rl_s3 vss {wire*cscale}
cw_rl_s4 rl_s4 vss {wire*cscale}
cw_hold_b hold_b vss {wire*cscale}
cw_hold hold vss {wire*cscale}
cw_rs_s1 rs_s1 vss {wire*cscale}
cw_rs_s2 rs_s2 vss {wire*cscale}
cw_rs_s3 rs_s3 vss {wire*cscale}
cw_rst_b rst_b vss {wire*cscale}
cw_rst rst vss {wire*cscale}
cw_rst_n rst_n vss {wire*cscale}
cw_pa_s1 pa_s1 vss {wire*cscale}
cw_pa_x pa_x vss {wire*cscale}
cw_pa_y pa_y vss {wire*cscale}
cw_pa_s2 pa_s2 vss {wire*cscale}
cw_pa_s3 pa_s3 vss {wire*cscale}
cw_pa_b pa_b vss {wire*cscale}
cw_pa pa vss {wire*cscale}
cw_pb_s1 pb_s1 vss {wire*cscale}
cw_pb_x pb_x vss {wire*cscale}
cw_pb_y pb_y vss {wire*cscale}
cw_pb_s2 pb_s2 vss {wire*cscale}
cw_pb_s3 pb_s3 vss {wire*cscale}
cw_pb_b pb_b vss {wire*cscale}
cw_pb pb vss {wire*cscale}
cw_ck_div_b ck_div_b vss {wire*cscale}
cw_ck_div ck_div vss {wire*cscale}
cw_ms_s1 ms_s1 vss {wire*cscale}
cw_div3 div3 vss {wire*cscale}
cw_fold5_b fold5_b vss {wire*cscale}
cw_f5_s f5_s vss {wire*cscale}
cw_fold3_b fold3_b vss {wire*cscale}
cw_f3_s f3_s vss {wire*cscale}
cw_q1_next_b q1_next_b vss {wire*cscale}
cw_nx_s1 nx_s1 vss {wire*cscale}
cw_nx_s2 nx_s2 vss {wire*cscale}
cw_d1_s1 d1_s1 vss {wire*cscale}
cw_d1_x d1_x vss {wire*cscale}
cw_d1_y d1_y vss {wire*cscale}
cw_d1_s2 d1_s2 vss {wire*cscale}
cw_d1_s3 d1_s3 vss {wire*cscale}
cw_q1 q1 vss {wire*cscale}
cw_q1_b q1_b vss {wire*cscale}
cw_d2_s1 d2_s1 vss {wire*cscale}
cw_d2_x d2_x vss {wire*cscale}
cw_d2_y d2_y vss {wire*cscale}
cw_d2_s2 d2_s2 vss {wire*cscale}
cw_d2_s3 d2_s3 vss {wire*cscale}
cw_q2_b q2_b vss {wire*cscale}
cw_q2 q2 vss {wire*cscale}
cw_d3_s1 d3_s1 vss {wire*cscale}
cw_d3_x d3_x vss {wire*cscale}
cw_d3_y d3_y vss {wire*cscale}
cw_d3_s2 d3_s2 vss {wire*cscale}
cw_d3_s3 d3_s3 vss {wire*cscale}
cw_q3_b q3_b vss {wire*cscale}
cw_q3 q3 vss {wire*cscale}
cw_fb fb vss {wire*cscale}
cw_inj_en_b inj_en_b vss {wire*cscale}
cw_tm_s1 tm_s1 vss {wire*cscale}
cw_tm_s2 tm_s2 vss {wire*cscale}
cw_term term vss {wire*cscale}
cw_en_next_b en_next_b vss {wire*cscale}
cw_wd_s1 wd_s1 vss {wire*cscale}
cw_wd_s2 wd_s2 vss {wire*cscale}
cw_en_s1 en_s1 vss {wire*cscale}
cw_en_x en_x vss {wire*cscale}
cw_en_y en_y vss {wire*cscale}
cw_en_s2 en_s2 vss {wire*cscale}
cw_en_s3 en_s3 vss {wire*cscale}
cw_en en vss {wire*cscale}
cw_en_b en_b vss {wire*cscale}
cw_wb_s1 wb_s1 vss {wire*cscale}
cw_ar_s ar_s vss {wire*cscale}
cw_armed_b armed_b vss {wire*cscale}
cw_armed armed vss {wire*cscale}
cw_wb_s3 wb_s3 vss {wire*cscale}
cw_win_b win_b vss {wire*cscale}
cw_rsel_b rsel_b vss {wire*cscale}
cw_rsel_s rsel_s vss {wire*cscale}
cw_sl_s1 sl_s1 vss {wire*cscale}
cw_sel sel vss {wire*cscale}
.ends counter
