counter bench: select window, division ratio, restart and injection release of the TSPC select counter

* xmu below 0.5 damps the trapezoidal rule, because with 100 points a period plain trap stalled the
* time step on the clk buffer node.
.options method=trap xmu=0.4
.param per=250p nsel1v=0 nsel0v=1 free=1 ring=0
.param tedge=20p tstart={free*3.6n} tlaunch={tstart+1.4n} tdrop=6.5n tapfall=-0.36 taprise=0.12
.param nfree={floor(3.2n/per)}

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
vstandin standin 0 {(1-ring)*vdd}
vringmode ringmode 0 {ring*vdd}

* RING STAND-IN
* In the first run clk and tap run free from power-up to tstart with inj_en low. From restart they
* follow ref as the ring does while sel is held high, then start again from the ref rising edge at
* tlaunch. Each waveform is the sum of the free-run pulses, the rest levels and the pulses after
* launch. tap is low from tapfall to taprise around each clk rising edge, in periods, as measured on
* the mux and delay line at every corner. The stand-in is silent in the ring run.
vclk_free clk_s1 0 pulse(0 {free*vdd} {0.3n+per-tedge/2} {tedge} {tedge} {per/2-tedge} {per} {nfree})
vclk_rest clk_s2 clk_s1 pwl(0 0 {tstart+0.15n} 0 {tstart+0.15n+tedge} {(1-ring)*vdd} {tstart+0.4n+per/2} {(1-ring)*vdd}
+ {tstart+0.4n+per/2+tedge} 0 {tstart+0.9n+per/2} 0 {tstart+0.9n+per/2+tedge} {(1-ring)*vdd})
vclk_run clk_src clk_s2 pulse(0 {-(1-ring)*vdd} {tlaunch+per/2-tedge/2} {tedge} {tedge} {per/2-tedge} {per})

vtap_free tap_s1 0 pulse(0 {free*vdd} {0.3n+(1+taprise)*per-tedge/2} {tedge} {tedge}
+ {(1+tapfall-taprise)*per-tedge} {per} {nfree})
vtap_rest tap_s2 tap_s1 pwl(0 0 {tstart+0.4n+taprise*per} 0 {tstart+0.4n+taprise*per+tedge} {(1-ring)*vdd}
+ {tstart+0.9n+taprise*per} {(1-ring)*vdd} {tstart+0.9n+taprise*per+tedge} 0)
vtap_run tap_src tap_s2 pulse(0 {(1-ring)*vdd} {tlaunch+taprise*per-tedge/2} {tedge} {tedge}
+ {(1+tapfall-taprise)*per-tedge} {per})

* CONTROL INPUTS
* The first run clears the counter at power-up and runs free with inj_en low. Every run then asserts
* restart with inj_en high, releases it just after a ref rising edge, as the logic does, and the
* counter must hold it to the next ref falling edge. The reference stops low after the launch. In
* the ring run inj_en drops at tdrop, after the ring has stalled on the stopped reference.
vref ref_src 0 pwl(0 0 {tstart+0.4n-tedge/2} 0 {tstart+0.4n+tedge/2} {vdd} {tstart+0.9n-tedge/2} {vdd}
+ {tstart+0.9n+tedge/2} 0 {tlaunch-tedge/2} 0 {tlaunch+tedge/2} {vdd} {tlaunch+0.5n-tedge/2} {vdd}
+ {tlaunch+0.5n+tedge/2} 0)
vclear restart_s 0 pulse({free*vdd} 0 0.2n {tedge} {tedge} 1 2)
vrestart restart restart_s pwl(0 {(1-free)*vdd} {tstart+1p} {(1-free)*vdd} {tstart+1p+tedge} {vdd}
+ {tstart+0.45n} {vdd} {tstart+0.45n+tedge} 0)
vinj inj_en 0 pwl(0 {(1-free)*vdd} {tstart+1p} {(1-free)*vdd} {tstart+1p+tedge} {vdd} {tdrop} {vdd}
+ {tdrop+tedge} {(1-ring)*vdd})
vnsel1 nsel1 0 {nsel1v*vdd}
vnsel0 nsel0 0 {nsel0v*vdd}

* INPUT BUFFERS
* The last clk and tap stages are tri-state so that the ring below can take over in the ring run.
NMclk1p clk_m clk_src vdd vdd pmos_rvt l=20n nfin=2
NMclk1n clk_m clk_src vss vss nmos_rvt l=20n nfin=2
NMclk2p clk_u clk_m vdd vdd pmos_rvt l=20n nfin=8
NMclk2e clk ringmode clk_u vdd pmos_rvt l=20n nfin=8
NMclk2f clk standin clk_d vss nmos_rvt l=20n nfin=8
NMclk2n clk_d clk_m vss vss nmos_rvt l=20n nfin=8
NMtap1p tap_m tap_src vdd vdd pmos_rvt l=20n nfin=2
NMtap1n tap_m tap_src vss vss nmos_rvt l=20n nfin=2
NMtap2p tap_u tap_m vdd vdd pmos_rvt l=20n nfin=8
NMtap2e tap ringmode tap_u vdd pmos_rvt l=20n nfin=8
NMtap2f tap standin tap_d vss nmos_rvt l=20n nfin=8
NMtap2n tap_d tap_m vss vss nmos_rvt l=20n nfin=8
NMref1p ref_m ref_src vdd vdd pmos_rvt l=20n nfin=2
NMref1n ref_m ref_src vss vss nmos_rvt l=20n nfin=2
NMref2p ref ref_m vdd vdd pmos_rvt l=20n nfin=4
NMref2n ref ref_m vss vss nmos_rvt l=20n nfin=4

* Every bench node carries some capacitance, because a node a few femtoseconds fast stalls the time
* step.
cclk_m clk_m 0 2f
ctap_m tap_m 0 2f
cref_m ref_m 0 0.5f
cclk_u clk_u 0 1f
cclk_d clk_d 0 1f
ctap_u tap_u 0 1f
ctap_d tap_d 0 1f

xdut vddc vss clk tap ref nsel1 nsel0 restart inj_en sel fb counter

* RING
* The real mux closes a short ring through the counter's clk and tap pins in the ring run: mux, tap
* stage, two delay stages, clk stage, and a buffer to the mux ring input as the delay line's last
* stage drives it. In the other runs its drivers are off and the mux only loads sel.
NMrin1p ring_a clk vdd vdd pmos_rvt l=20n nfin=2
NMrin1n ring_a clk vss vss nmos_rvt l=20n nfin=2
NMrin2p ring_in ring_a vdd vdd pmos_rvt l=20n nfin=8
NMrin2n ring_in ring_a vss vss nmos_rvt l=20n nfin=8
NMrref1p ref_n ref_src vdd vdd pmos_rvt l=20n nfin=3
NMrref1n ref_n ref_src vss vss nmos_rvt l=20n nfin=3
NMrref2p ref_inj ref_n vdd vdd pmos_rvt l=20n nfin=12
NMrref2n ref_inj ref_n vss vss nmos_rvt l=20n nfin=12
xmux vdd vss ring_in ref_inj sel mux_out mux
NMrt1p rt_u mux_out vdd vdd pmos_rvt l=20n nfin=8
NMrt1e tap standin rt_u vdd pmos_rvt l=20n nfin=8
NMrt1f tap ringmode rt_d vss nmos_rvt l=20n nfin=8
NMrt1n rt_d mux_out vss vss nmos_rvt l=20n nfin=8
NMrs2p stage2 tap vdd vdd pmos_rvt l=20n nfin=2
NMrs2n stage2 tap vss vss nmos_rvt l=20n nfin=2
NMrs3p stage3 stage2 vdd vdd pmos_rvt l=20n nfin=2
NMrs3n stage3 stage2 vss vss nmos_rvt l=20n nfin=2
NMrc1p rc_u stage3 vdd vdd pmos_rvt l=20n nfin=8
NMrc1e clk standin rc_u vdd pmos_rvt l=20n nfin=8
NMrc1f clk ringmode rc_d vss nmos_rvt l=20n nfin=8
NMrc1n rc_d stage3 vss vss nmos_rvt l=20n nfin=8
cring_a ring_a 0 0.5f
cref_n ref_n 0 0.5f
crt_u rt_u 0 1f
crt_d rt_d 0 1f
crc_u rc_u 0 1f
crc_d rc_d 0 1f
cstage2 stage2 0 2f
cstage3 stage3 0 2f

* LOADS
* sel drives the mux above and the PFD, fb one logic input.
NMsl2p sel_l2 sel vdd vdd pmos_rvt l=20n nfin=3
NMsl2n sel_l2 sel vss vss nmos_rvt l=20n nfin=3
NMfblp fb_l fb vdd vdd pmos_rvt l=20n nfin=2
NMfbln fb_l fb vss vss nmos_rvt l=20n nfin=2
csel_l2 sel_l2 0 0.5f
cfb_l fb_l 0 0.5f

.control
set num_threads=1
save v(vdd) v(sel) v(clk) v(tap) v(ref) v(fb) v(inj_en) i(vddc)

* N, frequency in GHz as integer and tenths, nsel1, nsel0, free run, ring. The first row is the
* reference case, the last the ring run.
compose nlist values 16 12 20 16 16 20 12
compose fint values 4 4 4 3 5 5 4
compose fdec values 0 0 0 0 0 5 0
compose n1list values 0 0 1 0 0 1 0
compose n0list values 1 0 0 1 1 0 0
compose freelist values 1 0 0 0 0 0 0
compose ringlist values 0 0 0 0 0 0 1

let i = 0
let runs = length(nlist)
while i lt runs
  let n = nlist[i]
  let fi = fint[i]
  let fd = fdec[i]
  let per = 1/((fi + fd/10)*1e9)
  let n1 = n1list[i]
  let n0 = n0list[i]
  let fr = freelist[i]
  let rg = ringlist[i]
  alterparam per = $&per
  alterparam nsel1v = $&n1
  alterparam nsel0v = $&n0
  alterparam free = $&fr
  alterparam ring = $&rg
  reset

  let tl = fr*3.6e-9 + 1.4e-9
  if rg = 1
    let tstop = 8e-9
  else
    let tstop = tl + (2*n + 1)*per
  end
  * 100 points a period place the edges well inside the T/8 margins of the window rows. The ring run
  * takes 2 ps, because its tri-state stand-in drivers leave floating nodes that stalled 2.5 ps
  * steps at ff. The window runs stall at 4 to 5 ps on the ref edges.
  let tmax = per/100
  if tmax gt 2.5e-12
    let tmax = 2.5e-12
  end
  if rg = 1
    let tmax = 2e-12
  end
  * The operating point fails at ff (-40 C) on the leakage-only stack nodes, so the run starts from
  * zero with restart high.
  tran $&tmax $&tstop 0 $&tmax uic

  let half = v(vdd)[0]/2
  let full = v(vdd)[0]

  if rg = 1
    * RELEASE OF A STALLED RING
    * The ring must stand still before inj_en drops, so that no tap edge can clock the window flop.
    let td = 6.5e-9
    let ta = td - 1e-9
    let n_pts = length(time)
    let tap_hi = v(tap) gt half
    let tap_moves = abs(tap_hi[1,n_pts-1] - tap_hi[0,n_pts-2])
    let t_next = time[1,n_pts-1]
    let inside = (t_next gt ta) and (t_next lt td)
    let stall_edges = mean(tap_moves*inside)*(n_pts-1)
    meas tran t_drop when v(inj_en)=$&half fall=1
    meas tran t_release when v(sel)=$&half fall=1 td=$&t_drop
    let release_ps = (t_release - t_drop)*1e12
    let tb = t_release + 1.5e-9
    let clk_hi = v(clk) gt half
    let clk_steps = clk_hi[1,n_pts-1] - clk_hi[0,n_pts-2]
    let after = (t_next gt t_release) and (t_next lt tb)
    let free_edges = mean((clk_steps gt 0)*after)*(n_pts-1)
    let tc = t_release + 0.1e-9
    meas tran sel_late max v(sel) from=$&tc to=$&tstop
    let sel_late_share = sel_late/full
    echo "stall_tap_edges = $&stall_edges"
    echo "inj_release_ps = $&release_ps"
    echo "free_edges_after_release = $&free_edges"
    echo "sel_after_release_max = $&sel_late_share"
  else
    if i = 0
      set tag = ""
    else
      set tag = "_n{$&n}_{$&fi}g{$&fd}"
    end

    * sel sampled every quarter period after launch, each rising step taken to the nearest clk cycle
    let first = 0
    let second = 0
    let stray = 0
    let last = 1
    let j = 1
    while j <= 8*n + 2
      let tj = tl + j*per/4
      meas tran s_sample find v(sel) at=$&tj
      let high = s_sample gt half
      if high gt last
        let window = floor(j/4 + 0.5)
        if first = 0
          let first = window
        else
          if second = 0
            let second = window
          else
            let stray = stray + 1
          end
        end
      end
      let last = high
      let j = j + 1
    end
    let ratio = second - first

    * edge positions in the two windows after launch, worst of the two
    let k = 1
    while k <= 2
      let tc = tl + k*n*per - 0.4*per
      meas tran t0 when v(clk)=$&half rise=1 td=$&tc
      let tc = t0 - 0.5*per
      meas tran t_rise when v(sel)=$&half rise=1 td=$&tc
      meas tran t_fall when v(sel)=$&half fall=1 td=$&t0
      let rise_pos = (t_rise - t0)/per
      let fall_pos = (t_fall - t0)/per
      if k = 1
        let worst_rise = rise_pos
        let worst_fall = fall_pos
        let t_first = t0
      end
      if abs(rise_pos + 0.25) gt abs(worst_rise + 0.25)
        let worst_rise = rise_pos
      end
      if abs(fall_pos - 0.25) gt abs(worst_fall - 0.25)
        let worst_fall = fall_pos
      end
      let k = k + 1
    end

    * between the two windows, from the ring edges the counter saw
    let ta = t_first + 0.5*per
    let tb = t0 - 0.5*per
    meas tran sel_between max v(sel) from=$&ta to=$&tb

    * launch from restart, against the ref edge at the pin
    let tc = tl - 0.4*per
    meas tran t_launch when v(ref)=$&half rise=1 td=$&tc
    meas tran t_first_fall when v(sel)=$&half fall=1 td=$&t_launch
    let launch_pos = (t_first_fall - t_launch)/per
    let ta = tl - 1.2e-9
    meas tran sel_hold min v(sel) from=$&ta to=$&tl

    echo "ratio$tag = $&ratio"
    echo "first_window$tag = $&first"
    echo "stray_sel$tag = $&stray"
    echo "sel_rise_pos$tag = $&worst_rise"
    echo "sel_fall_pos$tag = $&worst_fall"
    echo "sel_launch_pos$tag = $&launch_pos"
    let hold_share = sel_hold/full
    echo "sel_restart_min$tag = $&hold_share"
    let between_share = sel_between/full
    echo "sel_between_max$tag = $&between_share"
  end

  if i = 0
    * free run with inj_en low
    meas tran sel_free max v(sel) from=0.5n to=3.5n
    meas tran fb_free_hi max v(fb) from=0.5n to=3.5n
    meas tran fb_free_lo min v(fb) from=0.5n to=3.5n
    let sel_free_share = sel_free/full
    let fb_free_swing = (fb_free_hi - fb_free_lo)/full
    echo "sel_free_max = $&sel_free_share"
    echo "fb_free_swing = $&fb_free_swing"

    * fb period after launch
    meas tran fb_t1 when v(fb)=$&half rise=1 td=$&tl
    let tc = fb_t1 + per
    meas tran fb_t2 when v(fb)=$&half rise=1 td=$&tc
    let fb_ratio = (fb_t2 - fb_t1)/per
    echo "fb_ratio = $&fb_ratio"

    * tap position at the DUT pins
    let tc = t0 - 0.6*per
    meas tran t_tap when v(tap)=$&half fall=1 td=$&tc
    let tap_pos = (t_tap - t0)/per
    echo "tap_fall_pos = $&tap_pos"

    * supply over one division cycle in steady state
    let ta = tl + n*per
    let tb = tl + 2*n*per
    meas tran idd avg i(vddc) from=$&ta to=$&tb
    let idd_ua = -idd*1e6
    let power_uw = idd_ua*full
    echo "idd_ua = $&idd_ua"
    echo "power_uw = $&power_uw"
  end

  let i = i + 1
end
.endc

.end
