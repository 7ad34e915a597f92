counter bench: select window, division ratio and restart of the TSPC select counter

.options method=trap
.param per=250p nsel1v=0 nsel0v=1
.param tref=4n tedge=20p tlaunch=11n tapfall=-0.36 taprise=0.12
.param nfree={floor(5.5n/per)}

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* RING STAND-IN
* clk and tap run free until restart, then follow ref as the ring does while sel is held high,
* then start again from the ref rising edge at tlaunch. Each waveform is the sum of the free-run
* pulses, the rest levels and the pulses after launch. tap is low from tapfall to taprise around
* each clk rising edge, in periods, as measured on the mux and delay line at every corner.
vclk_free clk_s1 0 pulse(0 {vdd} {per-tedge/2} {tedge} {tedge} {per/2-tedge} {per} {nfree})
vclk_rest clk_s2 clk_s1 pwl(0 0 5.75n 0 {5.75n+tedge} {vdd} {7n+per/2} {vdd} {7n+per/2+tedge} 0
+ {9n+per/2} 0 {9n+per/2+tedge} {vdd})
vclk_run clk_src clk_s2 pulse(0 {-vdd} {tlaunch+per/2-tedge/2} {tedge} {tedge} {per/2-tedge} {per})

vtap_free tap_s1 0 pulse(0 {vdd} {(1+taprise)*per-tedge/2} {tedge} {tedge} {(1+tapfall-taprise)*per-tedge}
+ {per} {nfree})
vtap_rest tap_s2 tap_s1 pwl(0 0 {7n+taprise*per} 0 {7n+taprise*per+tedge} {vdd} {9n+taprise*per} {vdd}
+ {9n+taprise*per+tedge} 0)
vtap_run tap_src tap_s2 pulse(0 {vdd} {tlaunch+taprise*per-tedge/2} {tedge} {tedge}
+ {(1+tapfall-taprise)*per-tedge} {per})

* CONTROL INPUTS
* The first restart pulse clears the counter at power-up. The second is released just after a ref
* rising edge, as the logic does, and the counter must hold it to the next ref falling edge. inj_en
* is low for the free run.
vref ref_src 0 pulse(0 {vdd} {3n-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
vrestart restart 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+tedge} 0 5.7n 0 {5.7n+tedge} {vdd} 7.05n {vdd}
+ {7.05n+tedge} 0)
vinj inj_en 0 pwl(0 0 7.05n 0 {7.05n+tedge} {vdd})
vnsel1 nsel1 0 {nsel1v*vdd}
vnsel0 nsel0 0 {nsel0v*vdd}

* INPUT BUFFERS
NMclk1p clk_m clk_src vdd vdd pmos_rvt l=20n nfin=2
NMclk1n clk_m clk_src vss vss nmos_rvt l=20n nfin=2
NMclk2p clk clk_m vdd vdd pmos_rvt l=20n nfin=4
NMclk2n clk clk_m vss vss nmos_rvt l=20n nfin=4
NMtap1p tap_m tap_src vdd vdd pmos_rvt l=20n nfin=2
NMtap1n tap_m tap_src vss vss nmos_rvt l=20n nfin=2
NMtap2p tap tap_m vdd vdd pmos_rvt l=20n nfin=4
NMtap2n tap tap_m vss vss nmos_rvt l=20n nfin=4
NMref1p ref_m ref_src vdd vdd pmos_rvt l=20n nfin=2
NMref1n ref_m ref_src vss vss nmos_rvt l=20n nfin=2
NMref2p ref ref_m vdd vdd pmos_rvt l=20n nfin=4
NMref2n ref ref_m vss vss nmos_rvt l=20n nfin=4

xdut vddc vss clk tap ref nsel1 nsel0 restart inj_en sel fb counter

* LOADS
* sel drives the mux and the PFD, fb one logic input.
NMsl1p sel_l1 sel vdd vdd pmos_rvt l=20n nfin=3
NMsl1n sel_l1 sel vss vss nmos_rvt l=20n nfin=3
NMsl2p sel_l2 sel vdd vdd pmos_rvt l=20n nfin=3
NMsl2n sel_l2 sel vss vss nmos_rvt l=20n nfin=3
NMfblp fb_l fb vdd vdd pmos_rvt l=20n nfin=2
NMfbln fb_l fb vss vss nmos_rvt l=20n nfin=2

.control
set num_threads=1

* N, frequency in GHz as integer and tenths, nsel1, nsel0. The first row is the reference case.
compose nlist values 16 12 20 16 16 16 20
compose fint values 4 4 4 3 5 5 5
compose fdec values 0 0 0 0 0 5 5
compose n1list values 0 0 1 0 0 0 1
compose n0list values 1 0 0 1 1 1 0

let tl = 11e-9
let i = 0
let runs = length(nlist)
while i lt runs
  let n = nlist[i]
  let fi = fint[i]
  let fd = fdec[i]
  let per = 1/((fi + fd/10)*1e9)
  let n1 = n1list[i]
  let n0 = n0list[i]
  alterparam per = $&per
  alterparam nsel1v = $&n1
  alterparam nsel0v = $&n0
  reset

  let tstop = tl + (2*n + 1)*per
  let tmax = per/200
  if tmax gt 1e-12
    let tmax = 1e-12
  end
  * The operating point fails at ff (-40 C) on the leakage-only stack nodes, so the run starts from
  * zero with restart high.
  tran $&tmax $&tstop 0 $&tmax uic

  if i = 0
    set tag = ""
  else
    set tag = "_n{$&n}_{$&fi}g{$&fd}"
  end
  let half = v(vdd)[0]/2
  let full = v(vdd)[0]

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
    end
    if abs(rise_pos + 0.25) gt abs(worst_rise + 0.25)
      let worst_rise = rise_pos
    end
    if abs(fall_pos - 0.25) gt abs(worst_fall - 0.25)
      let worst_fall = fall_pos
    end
    let k = k + 1
  end

  let ta = tl + (n + 0.5)*per
  let tb = tl + (2*n - 0.5)*per
  meas tran sel_between max v(sel) from=$&ta to=$&tb

  * launch from restart, against the ref edge at the pin
  let tc = tl - 0.4*per
  meas tran t_launch when v(ref)=$&half rise=1 td=$&tc
  meas tran t_first_fall when v(sel)=$&half fall=1 td=$&t_launch
  let launch_pos = (t_first_fall - t_launch)/per
  meas tran sel_hold min v(sel) from=6n to=$&tl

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

  if i = 0
    * free run with inj_en low
    meas tran sel_free max v(sel) from=1n to=5.6n
    meas tran fb_free_hi max v(fb) from=1n to=5.6n
    meas tran fb_free_lo min v(fb) from=1n to=5.6n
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
