.subckt pfd vdd vss ref ring sel en up upb dn dnb early outw wire=0.15f

* SEL DELAY
* The gates open two inverters after sel rises, when the reset has already released, so that a
* reference that is high at window opening still counts. The clear follows sel_late, two inverters
* after the gates close, so that an edge let through just before closing is latched first.
Mpsd1 sel_b sel vdd vdd pmos_lvt l=20n nfin=2
Mnsd1 sel_b sel vss vss nmos_lvt l=20n nfin=2
Mpsd2 sel_d sel_b vdd vdd pmos_lvt l=20n nfin=4
Mnsd2 sel_d sel_b vss vss nmos_lvt l=20n nfin=4
Mpsd3 sel_c sel_d vdd vdd pmos_lvt l=20n nfin=1
Mnsd3 sel_c sel_d vss vss nmos_lvt l=20n nfin=1
Mpsd4 sel_late sel_c vdd vdd pmos_lvt l=20n nfin=1
Mnsd4 sel_late sel_c vss vss nmos_lvt l=20n nfin=1

* INPUT GATES
* One identical pair. The data device sits next to the output, so the node below it is already
* discharged when the edge comes.
Mpgf1 gref ref   vdd vdd pmos_lvt l=20n nfin=2
Mpgf2 gref sel_d vdd vdd pmos_lvt l=20n nfin=2
Mngf1 gref ref   gf_x vss nmos_lvt l=20n nfin=2
Mngf2 gf_x sel_d vss  vss nmos_lvt l=20n nfin=2
Mpgr1 gring ring  vdd vdd pmos_lvt l=20n nfin=2
Mpgr2 gring sel_d vdd vdd pmos_lvt l=20n nfin=2
Mngr1 gring ring  gr_x vss nmos_lvt l=20n nfin=2
Mngr2 gr_x  sel_d vss  vss nmos_lvt l=20n nfin=2

* UP LATCH
Mpu1a u1 gref  vdd vdd pmos_lvt l=20n nfin=2
Mpu1b u1 upb_i vdd vdd pmos_lvt l=20n nfin=2
Mnu1a u1 gref  u1_x vss nmos_lvt l=20n nfin=2
Mnu1b u1_x upb_i vss vss nmos_lvt l=20n nfin=2
Mpu2a u2 u1 vdd vdd pmos_lvt l=20n nfin=2
Mpu2b u2 u3 vdd vdd pmos_lvt l=20n nfin=2
Mnu2a u2 u1 u2_x vss nmos_lvt l=20n nfin=2
Mnu2b u2_x u3 vss vss nmos_lvt l=20n nfin=2
Mpu3a u3 u2 vdd vdd pmos_lvt l=20n nfin=2
Mpu3b u3 rstb vdd vdd pmos_lvt l=20n nfin=2
Mnu3a u3 u2 u3_x vss nmos_lvt l=20n nfin=2
Mnu3b u3_x rstb vss vss nmos_lvt l=20n nfin=2
Mpu4a upb_i u1 vdd vdd pmos_lvt l=20n nfin=2
Mpu4b upb_i u2 vdd vdd pmos_lvt l=20n nfin=2
Mpu4c upb_i rstb vdd vdd pmos_lvt l=20n nfin=2
Mnu4a upb_i u1 u4_x vss nmos_lvt l=20n nfin=3
Mnu4b u4_x u2 u4_y vss nmos_lvt l=20n nfin=3
Mnu4c u4_y rstb vss vss nmos_lvt l=20n nfin=3

* DN LATCH
Mpd1a d1 gring vdd vdd pmos_lvt l=20n nfin=2
Mpd1b d1 dnb_i vdd vdd pmos_lvt l=20n nfin=2
Mnd1a d1 gring d1_x vss nmos_lvt l=20n nfin=2
Mnd1b d1_x dnb_i vss vss nmos_lvt l=20n nfin=2
Mpd2a d2 d1 vdd vdd pmos_lvt l=20n nfin=2
Mpd2b d2 d3 vdd vdd pmos_lvt l=20n nfin=2
Mnd2a d2 d1 d2_x vss nmos_lvt l=20n nfin=2
Mnd2b d2_x d3 vss vss nmos_lvt l=20n nfin=2
Mpd3a d3 d2 vdd vdd pmos_lvt l=20n nfin=2
Mpd3b d3 rstb vdd vdd pmos_lvt l=20n nfin=2
Mnd3a d3 d2 d3_x vss nmos_lvt l=20n nfin=2
Mnd3b d3_x rstb vss vss nmos_lvt l=20n nfin=2
Mpd4a dnb_i d1 vdd vdd pmos_lvt l=20n nfin=2
Mpd4b dnb_i d2 vdd vdd pmos_lvt l=20n nfin=2
Mpd4c dnb_i rstb vdd vdd pmos_lvt l=20n nfin=2
Mnd4a dnb_i d1 d4_x vss nmos_lvt l=20n nfin=3
Mnd4b d4_x d2 d4_y vss nmos_lvt l=20n nfin=3
Mnd4c d4_y rstb vss vss nmos_lvt l=20n nfin=3

* RESET DETECT
Mpr1 both_b u1 vdd vdd pmos_rvt l=20n nfin=1
Mpr2 both_b u2 vdd vdd pmos_rvt l=20n nfin=1
Mpr3 both_b d1 vdd vdd pmos_rvt l=20n nfin=1
Mpr4 both_b d2 vdd vdd pmos_rvt l=20n nfin=1
Mnr1 both_b u1 r_x vss nmos_rvt l=20n nfin=2
Mnr2 r_x u2 r_y vss nmos_rvt l=20n nfin=2
Mnr3 r_y d1 r_z vss nmos_rvt l=20n nfin=2
Mnr4 r_z d2 vss vss nmos_rvt l=20n nfin=2

* RESET GATE
* rst = NOT(both_b AND en AND (sel OR sel_late)), so sel rising releases the reset at once and sel
* falling clears both latches late. en low holds them cleared.
Mprg1 rst both_b vdd vdd pmos_lvt l=20n nfin=2
Mprg2 rst en  vdd vdd pmos_lvt l=20n nfin=2
Mprg3 rg_p sel vdd vdd pmos_lvt l=20n nfin=2
Mprg4 rst sel_late rg_p vdd pmos_lvt l=20n nfin=2
Mnrg1 rst both_b rg_x vss nmos_lvt l=20n nfin=3
Mnrg2 rg_x en rg_y vss nmos_lvt l=20n nfin=3
Mnrg3 rg_y sel vss vss nmos_lvt l=20n nfin=3
Mnrg4 rg_y sel_late vss vss nmos_lvt l=20n nfin=3
Mprb rstb rst vdd vdd pmos_lvt l=20n nfin=4
Mnrb rstb rst vss vss nmos_lvt l=20n nfin=4

* UP DRIVERS
* ua buffers the latch output. The inverting branch goes through an always-on transmission gate to
* match the extra inverter of the other branch. The branches are not cross-coupled because a settled
* keeper slows the release of the leading side and skews the pulse widths by several picoseconds.
Mpua ua upb_i vdd vdd pmos_lvt l=20n nfin=4
Mnua ua upb_i vss vss nmos_lvt l=20n nfin=4
Mpuc uc ua vdd vdd pmos_lvt l=20n nfin=4
Mnuc uc ua vss vss nmos_lvt l=20n nfin=4
Mput ut vss ua vdd pmos_lvt l=20n nfin=2
Mnut ut vdd ua vss nmos_lvt l=20n nfin=2
Mpuo1 up uc vdd vdd pmos_lvt l=20n nfin=10       ; 24-fin pump switch gate
Mnuo1 up uc vss vss nmos_lvt l=20n nfin=10
Mpuo2 upb ut vdd vdd pmos_lvt l=20n nfin=10
Mnuo2 upb ut vss vss nmos_lvt l=20n nfin=10

* DN DRIVERS
Mpda da dnb_i vdd vdd pmos_lvt l=20n nfin=4
Mnda da dnb_i vss vss nmos_lvt l=20n nfin=4
Mpdc dc da vdd vdd pmos_lvt l=20n nfin=4
Mndc dc da vss vss nmos_lvt l=20n nfin=4
Mpdt dt vss da vdd pmos_lvt l=20n nfin=2
Mndt dt vdd da vss nmos_lvt l=20n nfin=2
Mpdo1 dn dc vdd vdd pmos_lvt l=20n nfin=10
Mndo1 dn dc vss vss nmos_lvt l=20n nfin=10
Mpdo2 dnb dt vdd vdd pmos_lvt l=20n nfin=10
Mndo2 dnb dt vss vss nmos_lvt l=20n nfin=10

* FIRST-ARRIVAL ARBITER
* NAND pair on the buffered up and dn, win_up_b low when up came first. The flags hang on ua and da
* to keep the latch outputs light and equally loaded.
Mpwu1 win_up_b ua vdd vdd pmos_lvt l=20n nfin=1
Mpwu2 win_up_b win_dn_b vdd vdd pmos_lvt l=20n nfin=1
Mnwu1 win_up_b ua wu_x vss nmos_lvt l=20n nfin=2
Mnwu2 wu_x win_dn_b vss vss nmos_lvt l=20n nfin=2
Mpwd1 win_dn_b da vdd vdd pmos_lvt l=20n nfin=1
Mpwd2 win_dn_b win_up_b vdd vdd pmos_lvt l=20n nfin=1
Mnwd1 win_dn_b da wd_x vss nmos_lvt l=20n nfin=2
Mnwd2 wd_x win_up_b vss vss nmos_lvt l=20n nfin=2

* EARLY HOLD
Mpe1 up_first win_up_b vdd vdd pmos_lvt l=20n nfin=1
Mpe2 up_first dn_first vdd vdd pmos_lvt l=20n nfin=1
Mne1 up_first win_up_b eh_x vss nmos_lvt l=20n nfin=2
Mne2 eh_x dn_first vss vss nmos_lvt l=20n nfin=2
Mpe3 dn_first win_dn_b vdd vdd pmos_lvt l=20n nfin=1
Mpe4 dn_first up_first vdd vdd pmos_lvt l=20n nfin=1
Mne3 dn_first win_dn_b ehb_x vss nmos_lvt l=20n nfin=2
Mne4 ehb_x up_first vss vss nmos_lvt l=20n nfin=2
Mpeo early up_first vdd vdd pmos_lvt l=20n nfin=2
Mneo early up_first vss vss nmos_lvt l=20n nfin=2

* ACTIVITY
* idle is low from the first edge to the reset. A mirrored dummy balances the load on ua and da.
Mpa1 a_x ua vdd vdd pmos_lvt l=20n nfin=2
Mpa2 idle da a_x vdd pmos_lvt l=20n nfin=2
Mna1 idle ua vss vss nmos_lvt l=20n nfin=1
Mna2 idle da vss vss nmos_lvt l=20n nfin=1
Mpa3 ad_x da vdd vdd pmos_lvt l=20n nfin=2
Mpa4 idle_dummy ua ad_x vdd pmos_lvt l=20n nfin=2
Mna3 idle_dummy da vss vss nmos_lvt l=20n nfin=1
Mna4 idle_dummy ua vss vss nmos_lvt l=20n nfin=1

* REFERENCE HIT
* hit rises when the gated reference comes after arm, four inverters after the gates open. A NAND
* arbiter decides which came first, so no setup time widens the dead zone. A reference already
* high at opening reaches grefb two gates after sel_d, wins and leaves hit low, so outw rises for it
* although its pulse is short. An edge within about two gates of the opening counts as late too.
* The clear pulse between arm1 and arm drops hit when no reference reaches the gates, and hit then
* holds past the gates closing until the next window. The clear hangs on arm1 and not on sel_b,
* because the extra load on sel_b stretched the reset pulse by 0.3 ps at ss.
Mpgb grefb gref vdd vdd pmos_lvt l=20n nfin=1
Mngb grefb gref vss vss nmos_lvt l=20n nfin=1
Mpgbd gringb gring vdd vdd pmos_lvt l=20n nfin=1    ; dummy, keeps gring loaded as gref
Mngbd gringb gring vss vss nmos_lvt l=20n nfin=1
Mpgbb grefbb grefb vdd vdd pmos_lvt l=20n nfin=1
Mngbb grefbb grefb vss vss nmos_lvt l=20n nfin=1

Mpar1 arm1 sel_d vdd vdd pmos_lvt l=20n nfin=1
Mnar1 arm1 sel_d vss vss nmos_lvt l=20n nfin=1
Mpar2 arm2 arm1 vdd vdd pmos_lvt l=20n nfin=1
Mnar2 arm2 arm1 vss vss nmos_lvt l=20n nfin=1
Mpar3 arm3 arm2 vdd vdd pmos_lvt l=40n nfin=1    ; long, sets the dead zone after opening
Mnar3 arm3 arm2 vss vss nmos_lvt l=40n nfin=1
Mpar4 arm arm3 vdd vdd pmos_lvt l=20n nfin=2
Mnar4 arm arm3 vss vss nmos_lvt l=20n nfin=2

Mpwr1 win_ref_b grefb vdd vdd pmos_lvt l=20n nfin=1
Mpwr2 win_ref_b win_arm_b vdd vdd pmos_lvt l=20n nfin=1
Mnwr1 win_ref_b grefb wr_x vss nmos_lvt l=20n nfin=2
Mnwr2 wr_x win_arm_b vss vss nmos_lvt l=20n nfin=2
Mpwa1 win_arm_b arm vdd vdd pmos_lvt l=20n nfin=1
Mpwa2 win_arm_b win_ref_b vdd vdd pmos_lvt l=20n nfin=1
Mnwa1 win_arm_b arm wa_x vss nmos_lvt l=20n nfin=2
Mnwa2 wa_x win_ref_b vss vss nmos_lvt l=20n nfin=2

Mpcl1 cl_p arm1 vdd vdd pmos_lvt l=20n nfin=2
Mpcl2 clear arm cl_p vdd pmos_lvt l=20n nfin=2
Mncl1 clear arm1 vss vss nmos_lvt l=20n nfin=1
Mncl2 clear arm vss vss nmos_lvt l=20n nfin=1
Mphs1 hs_p win_arm_b vdd vdd pmos_lvt l=20n nfin=2
Mphs2 hit_set grefbb hs_p vdd pmos_lvt l=20n nfin=2
Mnhs1 hit_set win_arm_b vss vss nmos_lvt l=20n nfin=1
Mnhs2 hit_set grefbb vss vss nmos_lvt l=20n nfin=1
Mphl1 hb_p hit_set vdd vdd pmos_lvt l=20n nfin=2
Mphl2 hit_b hit hb_p vdd pmos_lvt l=20n nfin=2
Mnhl1 hit_b hit_set vss vss nmos_lvt l=20n nfin=1
Mnhl2 hit_b hit vss vss nmos_lvt l=20n nfin=1
Mphl3 hq_p clear vdd vdd pmos_lvt l=20n nfin=2
Mphl4 hit hit_b hq_p vdd pmos_lvt l=20n nfin=2
Mnhl3 hit clear vss vss nmos_lvt l=20n nfin=1
Mnhl4 hit hit_b vss vss nmos_lvt l=20n nfin=1

* WINDOW DELAY
* Sampling instant after the first edge, equal to the reset overlap plus the lock window.
Mpwd_1 wdl1 idle vdd vdd pmos_lvt l=40n nfin=1
Mnwd_1 wdl1 idle vss vss nmos_lvt l=40n nfin=1
Mpwd_2 wdl2 wdl1 vdd vdd pmos_lvt l=40n nfin=1
Mnwd_2 wdl2 wdl1 vss vss nmos_lvt l=40n nfin=1
Mpwd_3 wdl3 wdl2 vdd vdd pmos_lvt l=40n nfin=1
Mnwd_3 wdl3 wdl2 vss vss nmos_lvt l=40n nfin=1
Mpwd_4 wdl4 wdl3 vdd vdd pmos_lvt l=40n nfin=1
Mnwd_4 wdl4 wdl3 vss vss nmos_lvt l=40n nfin=1
Mpwd_5 wdl5 wdl4 vdd vdd pmos_lvt l=40n nfin=1
Mnwd_5 wdl5 wdl4 vss vss nmos_lvt l=40n nfin=1
Mpwd_6 wdl6 wdl5 vdd vdd pmos_lvt l=40n nfin=1
Mnwd_6 wdl6 wdl5 vss vss nmos_lvt l=40n nfin=1
Mpwd_7 wdl7 wdl6 vdd vdd pmos_lvt l=40n nfin=1
Mnwd_7 wdl7 wdl6 vss vss nmos_lvt l=40n nfin=1
Mpwd_8 clk_n wdl7 vdd vdd pmos_lvt l=20n nfin=1
Mnwd_8 clk_n wdl7 vss vss nmos_lvt l=20n nfin=1
Mpwd_9 clk_p clk_n vdd vdd pmos_lvt l=20n nfin=2
Mnwd_9 clk_p clk_n vss vss nmos_lvt l=20n nfin=2

* WINDOW FLIP-FLOP
* Static master-slave on clocked gates, samples idle AND hit on the rising edge of clk_p, so outw
* also rises for a comparison without a reference edge inside the open gates. The forward path is
* two fins against one-fin keepers because the sample lands within 20 ps of the reset.
Mpm1 m1_p idle vdd vdd pmos_lvt l=20n nfin=2
Mpm1h m1_p hit vdd vdd pmos_lvt l=20n nfin=1
Mpm2 m1 clk_p m1_p vdd pmos_lvt l=20n nfin=2
Mnm2 m1 clk_n m1_n vss nmos_lvt l=20n nfin=2
Mnm1 m1_n idle m1_h vss nmos_lvt l=20n nfin=2
Mnm1h m1_h hit vss vss nmos_lvt l=20n nfin=4    ; steady at the sample, wide to keep the idle path's pull-down
Mpm3 m2 m1 vdd vdd pmos_lvt l=20n nfin=2
Mnm3 m2 m1 vss vss nmos_lvt l=20n nfin=2
Mpm4 mf_p m2 vdd vdd pmos_lvt l=20n nfin=1
Mpm5 m1 clk_n mf_p vdd pmos_lvt l=20n nfin=1
Mnm5 m1 clk_p mf_n vss nmos_lvt l=20n nfin=1
Mnm4 mf_n m2 vss vss nmos_lvt l=20n nfin=1
Mps1 s1_p m2 vdd vdd pmos_lvt l=20n nfin=2
Mps2 s1 clk_n s1_p vdd pmos_lvt l=20n nfin=2
Mns2 s1 clk_p s1_n vss nmos_lvt l=20n nfin=2
Mns1 s1_n m2 vss vss nmos_lvt l=20n nfin=2
Mps3 s2 s1 vdd vdd pmos_lvt l=20n nfin=1
Mns3 s2 s1 vss vss nmos_lvt l=20n nfin=1
Mps4 sf_p s2 vdd vdd pmos_lvt l=20n nfin=1
Mps5 s1 clk_p sf_p vdd pmos_lvt l=20n nfin=1
Mns5 s1 clk_n sf_n vss nmos_lvt l=20n nfin=1
Mns4 sf_n s2 vss vss nmos_lvt l=20n nfin=1
Mpwo outw s2 vdd vdd pmos_lvt l=20n nfin=2
Mnwo outw s2 vss vss nmos_lvt l=20n nfin=2

* WIRE LOADS
cw_up         up         vss {wire*cscale}
cw_upb        upb        vss {wire*cscale}
cw_dn         dn         vss {wire*cscale}
cw_dnb        dnb        vss {wire*cscale}
cw_early      early      vss {wire*cscale}
cw_outw       outw       vss {wire*cscale}
cw_sel_b      sel_b      vss {wire*cscale}
cw_sel_d      sel_d      vss {wire*cscale}
cw_sel_c      sel_c      vss {wire*cscale}
cw_sel_late   sel_late   vss {wire*cscale}
cw_gref       gref       vss {wire*cscale}
cw_gf_x       gf_x       vss {wire*cscale}
cw_gring      gring      vss {wire*cscale}
cw_gr_x       gr_x       vss {wire*cscale}
cw_u1         u1         vss {wire*cscale}
cw_upb_i      upb_i      vss {wire*cscale}
cw_u1_x       u1_x       vss {wire*cscale}
cw_u2         u2         vss {wire*cscale}
cw_u3         u3         vss {wire*cscale}
cw_u2_x       u2_x       vss {wire*cscale}
cw_rstb       rstb       vss {wire*cscale}
cw_u3_x       u3_x       vss {wire*cscale}
cw_u4_x       u4_x       vss {wire*cscale}
cw_u4_y       u4_y       vss {wire*cscale}
cw_d1         d1         vss {wire*cscale}
cw_dnb_i      dnb_i      vss {wire*cscale}
cw_d1_x       d1_x       vss {wire*cscale}
cw_d2         d2         vss {wire*cscale}
cw_d3         d3         vss {wire*cscale}
cw_d2_x       d2_x       vss {wire*cscale}
cw_d3_x       d3_x       vss {wire*cscale}
cw_d4_x       d4_x       vss {wire*cscale}
cw_d4_y       d4_y       vss {wire*cscale}
cw_both_b     both_b     vss {wire*cscale}
cw_r_x        r_x        vss {wire*cscale}
cw_r_y        r_y        vss {wire*cscale}
cw_r_z        r_z        vss {wire*cscale}
cw_rst        rst        vss {wire*cscale}
cw_rg_p       rg_p       vss {wire*cscale}
cw_rg_x       rg_x       vss {wire*cscale}
cw_rg_y       rg_y       vss {wire*cscale}
cw_ua         ua         vss {wire*cscale}
cw_uc         uc         vss {wire*cscale}
cw_ut         ut         vss {wire*cscale}
cw_da         da         vss {wire*cscale}
cw_dc         dc         vss {wire*cscale}
cw_dt         dt         vss {wire*cscale}
cw_win_up_b   win_up_b   vss {wire*cscale}
cw_win_dn_b   win_dn_b   vss {wire*cscale}
cw_wu_x       wu_x       vss {wire*cscale}
cw_wd_x       wd_x       vss {wire*cscale}
cw_up_first   up_first   vss {wire*cscale}
cw_dn_first   dn_first   vss {wire*cscale}
cw_eh_x       eh_x       vss {wire*cscale}
cw_ehb_x      ehb_x      vss {wire*cscale}
cw_a_x        a_x        vss {wire*cscale}
cw_idle       idle       vss {wire*cscale}
cw_ad_x       ad_x       vss {wire*cscale}
cw_idle_dummy idle_dummy vss {wire*cscale}
cw_wdl1       wdl1       vss {wire*cscale}
cw_wdl2       wdl2       vss {wire*cscale}
cw_wdl3       wdl3       vss {wire*cscale}
cw_wdl4       wdl4       vss {wire*cscale}
cw_wdl5       wdl5       vss {wire*cscale}
cw_wdl6       wdl6       vss {wire*cscale}
cw_wdl7       wdl7       vss {wire*cscale}
cw_clk_n      clk_n      vss {wire*cscale}
cw_clk_p      clk_p      vss {wire*cscale}
cw_m1_p       m1_p       vss {wire*cscale}
cw_m1         m1         vss {wire*cscale}
cw_m1_n       m1_n       vss {wire*cscale}
cw_m2         m2         vss {wire*cscale}
cw_mf_p       mf_p       vss {wire*cscale}
cw_mf_n       mf_n       vss {wire*cscale}
cw_s1_p       s1_p       vss {wire*cscale}
cw_s1         s1         vss {wire*cscale}
cw_s1_n       s1_n       vss {wire*cscale}
cw_s2         s2         vss {wire*cscale}
cw_sf_p       sf_p       vss {wire*cscale}
cw_sf_n       sf_n       vss {wire*cscale}
cw_grefb      grefb      vss {wire*cscale}
cw_gringb     gringb     vss {wire*cscale}
cw_grefbb     grefbb     vss {wire*cscale}
cw_arm1       arm1       vss {wire*cscale}
cw_arm2       arm2       vss {wire*cscale}
cw_arm3       arm3       vss {wire*cscale}
cw_arm        arm        vss {wire*cscale}
cw_win_ref_b  win_ref_b  vss {wire*cscale}
cw_win_arm_b  win_arm_b  vss {wire*cscale}
cw_wr_x       wr_x       vss {wire*cscale}
cw_wa_x       wa_x       vss {wire*cscale}
cw_cl_p       cl_p       vss {wire*cscale}
cw_clear      clear      vss {wire*cscale}
cw_hs_p       hs_p       vss {wire*cscale}
cw_hit_set    hit_set    vss {wire*cscale}
cw_hb_p       hb_p       vss {wire*cscale}
cw_hit_b      hit_b      vss {wire*cscale}
cw_hq_p       hq_p       vss {wire*cscale}
cw_hit        hit        vss {wire*cscale}
cw_m1_h       m1_h       vss {wire*cscale}
.ends pfd
