PFD testbench
* Every run starts from a reset detector (.ic below) with the first reference
* edge at 400 ps. Reads of wide fall 0.55 reference periods after an edge, just
* ahead of the clr edge at 0.6 periods that clears it, and 0.65 periods after
* it to check the clear. Read times assume fref = 300 MHz.

.param dly=0 fbscale=1 clrcycles=1

* reference, feedback and clr through the kit's inverters
Vref ref_source 0 pulse(0 {vdd} 400p 20p 20p {0.5/fref-20p} {1/fref})
Vfb fb_source 0 pulse(0 {vdd} {400p+dly} 20p 20p {0.5/(fref*fbscale)-20p} {1/(fref*fbscale)})
Vclr clr_source 0 pulse(0 {vdd} {400p+0.6/fref} 20p 20p {clrcycles/fref-20p} {2*clrcycles/fref})
Rref ref_source ref_pin 1k
Cref ref_pin 0 2f
Rfb fb_source fb_pin 1k
Cfb fb_pin 0 2f
Rclr clr_source clr_pin 1k
Cclr clr_pin 0 2f
Nref_1p ref_1 ref_pin vdd vdd pmos_lvt l=20n nfin=2
Nref_1n ref_1 ref_pin 0 0 nmos_lvt l=20n nfin=2
Nref_2p ref ref_1 vdd vdd pmos_lvt l=20n nfin=2
Nref_2n ref ref_1 0 0 nmos_lvt l=20n nfin=2
Nfb_1p fb_1 fb_pin vdd vdd pmos_lvt l=20n nfin=2
Nfb_1n fb_1 fb_pin 0 0 nmos_lvt l=20n nfin=2
Nfb_2p fb fb_1 vdd vdd pmos_lvt l=20n nfin=2
Nfb_2n fb fb_1 0 0 nmos_lvt l=20n nfin=2
Nclr_1p clr_1 clr_pin vdd vdd pmos_lvt l=20n nfin=2
Nclr_1n clr_1 clr_pin 0 0 nmos_lvt l=20n nfin=2
Nclr_2p clr clr_1 vdd vdd pmos_lvt l=20n nfin=2
Nclr_2n clr clr_1 0 0 nmos_lvt l=20n nfin=2
Cref_1 ref_1 0 0.15f
Cfb_1 fb_1 0 0.15f
Cclr_1 clr_1 0 0.15f

* detector and its loads: the charge pump at code 1, a logic input on wide
Vdd vdd 0 {vdd}
xpfd ref fb clr up upb dn dnb wide vdd 0 pfd
xcp up upb dn dnb rate1 rate0 preset vctrl vdd 0 cp
Vrate1 rate1 0 0
Vrate0 rate0 0 {vdd}
Vpreset preset 0 0
* vctrl held mid-window. The RC keeps trapezoidal ringing out of the measured current.
Rctrl vctrl vctrl_source 100
Cctrl vctrl 0 1p
Vctrl vctrl_source 0 {(vdd+0.1)/2}
Nlogic_p wide_seen wide vdd vdd pmos_lvt l=20n nfin=2
Nlogic_n wide_seen wide 0 0 nmos_lvt l=20n nfin=2
Clogic wide_seen 0 0.5f

.ic v(xpfd.up_bar)={vdd} v(xpfd.dn_bar)={vdd} v(xpfd.up_flag_b)={vdd} v(xpfd.dn_flag_b)={vdd}

.control
setplot const
let errors = vector(7)
let errors[0] = -300e-12
let errors[1] = -20e-12
let errors[2] = -5e-12
let errors[3] = 0
let errors[4] = 5e-12
let errors[5] = 20e-12
let errors[6] = 300e-12
let charge = vector(7)
let min_pulse = 1
let clear_ok = 1
let set_ok = 1
let skew = 0
let pulse_at_zero = 0
let clear_pulse = 0
let cleared_ok = 1

* fixed phase errors, two reference cycles each
let k = 0
while k lt 7
  let error = errors[k]
  alterparam dly = $&error
  reset
  tran 3p 5.95n 0 3p
  let half = v(vdd)[0]/2
  meas tran m_up_rise when v(up)=$&half rise=2
  meas tran m_up_fall when v(up)=$&half fall=2
  meas tran m_dn_rise when v(dn)=$&half rise=2
  meas tran m_dn_fall when v(dn)=$&half fall=2
  meas tran m_upb_fall when v(upb)=$&half fall=2
  meas tran m_upb_rise when v(upb)=$&half rise=2
  meas tran m_dnb_fall when v(dnb)=$&half fall=2
  meas tran m_dnb_rise when v(dnb)=$&half rise=2
  meas tran m_wide_1 find v(wide) at=2.233n
  meas tran m_wide_2 find v(wide) at=5.567n
  meas tran m_cleared_1 find v(wide) at=2.567n
  meas tran m_cleared_2 find v(wide) at=5.9n
  meas tran m_clear_rise when v(xpfd.clear_pulse)=$&half rise=1
  meas tran m_clear_fall when v(xpfd.clear_pulse)=$&half fall=1
  meas tran m_charge integ i(vctrl) from=2.4n to=5.567n
  let up_width = m_up_fall - m_up_rise
  let dn_width = m_dn_fall - m_dn_rise
  let shortest = up_width
  if dn_width lt shortest
    let shortest = dn_width
  end
  let skews = vector(4)
  let skews[0] = abs(m_upb_fall - m_up_rise)
  let skews[1] = abs(m_upb_rise - m_up_fall)
  let skews[2] = abs(m_dnb_fall - m_dn_rise)
  let skews[3] = abs(m_dnb_rise - m_dn_fall)
  let worst_skew = vecmax(skews)
  let high = (m_wide_1 gt half) + (m_wide_2 gt half)
  let stuck = (m_cleared_1 gt half) + (m_cleared_2 gt half)
  let clear_width = m_clear_fall - m_clear_rise
  echo "case $&error s: UP $&up_width s, DN $&dn_width s, wide reads $&high of 2"
  set got_shortest = "$&shortest"
  set got_skew = "$&worst_skew"
  set got_high = "$&high"
  set got_charge = "$&m_charge"
  set got_up = "$&up_width"
  set got_stuck = "$&stuck"
  set got_clear = "$&clear_width"
  setplot const
  let charge[k] = $got_charge
  if $got_shortest lt min_pulse
    let min_pulse = $got_shortest
  end
  if $got_skew gt skew
    let skew = $got_skew
  end
  if abs(errors[k]) lt 6e-12
    if $got_high gt 0
      let clear_ok = 0
    end
  else
    if $got_high lt 2
      let set_ok = 0
    end
  end
  if $got_stuck gt 0
    let cleared_ok = 0
  end
  if errors[k] eq 0
    let pulse_at_zero = $got_up
    let clear_pulse = $got_clear
  end
  let k = k + 1
end

* wide threshold for feedback lagging (sign 1) and leading (sign -1)
let threshold = vector(2)
let side = 0
while side lt 2
  let low = 0
  let high = 40e-12
  let step = 0
  while step lt 6
    let middle = (low + high)/2
    let error = middle*(1 - 2*side)
    alterparam dly = $&error
    reset
    tran 3p 2.3n 0 3p
    let half = v(vdd)[0]/2
    meas tran m_wide find v(wide) at=2.233n
    let seen = m_wide gt half
    set got_seen = "$&seen"
    setplot const
    if $got_seen gt 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let threshold[side] = (low + high)/2
  echo "wide threshold, side $&side: $&low to $&high s"
  let side = side + 1
end

* feedback 3 % fast, clr every four reference cycles
alterparam dly = 0
alterparam fbscale = 1.03
alterparam clrcycles = 4
reset
* The long runs use damped integration. Plain trapezoidal steps of 5 ps can
* stall at the fast corner, and these runs only read logic levels.
option xmu=0.3
tran 5p 109.1n 0 5p
let half = v(vdd)[0]/2
let windows = 0
let window = 1
while window lt 9
  let at = 400e-12 + (4*window + 0.55)/300e6
  meas tran m_wide find v(wide) at=$&at
  if m_wide gt half
    let windows = windows + 1
  end
  let window = window + 1
end
echo "fast feedback: wide set in $&windows of 8 windows"
set got_windows = "$&windows"

* feedback at 700 MHz, where DN must dominate
alterparam fbscale = 2.3333
alterparam clrcycles = 1
reset
option xmu=0.3
tran 5p 10.4n 0 5p
meas tran m_up_time integ v(up) from=0.4n to=10.4n
meas tran m_dn_time integ v(dn) from=0.4n to=10.4n
let fast_ok = m_dn_time gt 3*m_up_time
set got_fast = "$&fast_ok"

* figures
setplot const
let min_pulse_ps = min_pulse*1e12
let reset_pulse_ps = pulse_at_zero*1e12
let skew_ps = skew*1e12
let wide_lag_ps = threshold[0]*1e12
let wide_lead_ps = threshold[1]*1e12
let wide_fast_ok = $got_windows gt 7
let wide_clear_ok = clear_ok
let wide_set_ok = set_ok
let clr_ok = cleared_ok
let clear_pulse_ps = clear_pulse*1e12
let fb700_ok = $got_fast
* net charge per cycle against phase error, from the -5, 0 and +5 ps cases
let gain = (charge[4] - charge[2])/10e-12
let pd_gain_ua = gain*1e6
let spo_ps = -charge[3]/gain*1e12
echo "min_pulse_ps = $&min_pulse_ps"
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "skew_ps = $&skew_ps"
echo "wide_lag_ps = $&wide_lag_ps"
echo "wide_lead_ps = $&wide_lead_ps"
echo "wide_fast_ok = $&wide_fast_ok"
echo "wide_clear_ok = $&wide_clear_ok"
echo "wide_set_ok = $&wide_set_ok"
echo "clr_ok = $&clr_ok"
echo "clear_pulse_ps = $&clear_pulse_ps"
echo "fb700_ok = $&fb700_ok"
echo "pd_gain_ua = $&pd_gain_ua"
echo "spo_ps = $&spo_ps"
.endc
.end
