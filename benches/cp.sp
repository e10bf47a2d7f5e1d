Charge pump testbench
* Two pumps: one on static inputs and a sweep source for the DC figures, one
* driven by pulses and loaded by the loop filter for preset and lock.
* Read times assume fref = 300 MHz.

.param rate1=0 rate0=1 up_level=0 dn_level=0 preset_at=1 clock_at=1 vstart=0 width=25p

* Every node gets 10 Gohm to ground (70 pA at most). Without it the operating
* point fails at ff, where vctrl and the amplifier nodes see only femtoamperes.
.option rshunt=1e10

Vdd vdd 0 {vdd}

* pump on static inputs
Vup_static up_static 0 {up_level*vdd}
Vupb_static upb_static 0 {(1-up_level)*vdd}
Vdn_static dn_static 0 {dn_level*vdd}
Vdnb_static dnb_static 0 {(1-dn_level)*vdd}
Vrate1 rate1 0 {rate1*vdd}
Vrate0 rate0 0 {rate0*vdd}
Vpreset_off preset_off 0 0
Vtest vtest 0 {(vdd+0.1)/2}
xstatic up_static upb_static dn_static dnb_static rate1 rate0 preset_off vtest vdd 0 cp

* resistor of the filter's kind, to read rfac
Vprobe probe 0 1
Rprobe probe 0 {10k*rfac}

* pump driven by pulses through the kit's inverters, filter load
Vup_source up_source 0 pulse(0 {vdd} {clock_at} 15p 15p {width-15p} {1/fref})
Vupb_source upb_source 0 pulse({vdd} 0 {clock_at} 15p 15p {width-15p} {1/fref})
Vdn_source dn_source 0 pulse(0 {vdd} {clock_at} 15p 15p {width-15p} {1/fref})
Vdnb_source dnb_source 0 pulse({vdd} 0 {clock_at} 15p 15p {width-15p} {1/fref})
Rup up_source up_pin 1k
Cup up_pin 0 2f
Rupb upb_source upb_pin 1k
Cupb upb_pin 0 2f
Rdn dn_source dn_pin 1k
Cdn dn_pin 0 2f
Rdnb dnb_source dnb_pin 1k
Cdnb dnb_pin 0 2f
Nup_1p up_1 up_pin vdd vdd pmos_lvt l=20n nfin=2
Nup_1n up_1 up_pin 0 0 nmos_lvt l=20n nfin=2
Nup_2p up_drive up_1 vdd vdd pmos_lvt l=20n nfin=2
Nup_2n up_drive up_1 0 0 nmos_lvt l=20n nfin=2
Nupb_1p upb_1 upb_pin vdd vdd pmos_lvt l=20n nfin=2
Nupb_1n upb_1 upb_pin 0 0 nmos_lvt l=20n nfin=2
Nupb_2p upb_drive upb_1 vdd vdd pmos_lvt l=20n nfin=2
Nupb_2n upb_drive upb_1 0 0 nmos_lvt l=20n nfin=2
Ndn_1p dn_1 dn_pin vdd vdd pmos_lvt l=20n nfin=2
Ndn_1n dn_1 dn_pin 0 0 nmos_lvt l=20n nfin=2
Ndn_2p dn_drive dn_1 vdd vdd pmos_lvt l=20n nfin=2
Ndn_2n dn_drive dn_1 0 0 nmos_lvt l=20n nfin=2
Ndnb_1p dnb_1 dnb_pin vdd vdd pmos_lvt l=20n nfin=2
Ndnb_1n dnb_1 dnb_pin 0 0 nmos_lvt l=20n nfin=2
Ndnb_2p dnb_drive dnb_1 vdd vdd pmos_lvt l=20n nfin=2
Ndnb_2n dnb_drive dnb_1 0 0 nmos_lvt l=20n nfin=2
Cup_1 up_1 0 0.15f
Cupb_1 upb_1 0 0.15f
Cdn_1 dn_1 0 0.15f
Cdnb_1 dnb_1 0 0.15f
Vsense_up up_drive up 0
Vsense_upb upb_drive upb 0
Vsense_dn dn_drive dn 0
Vsense_dnb dnb_drive dnb 0
Vpreset preset_source 0 pulse(0 {vdd} {preset_at} 50p 50p 10u 20u)
Rpreset preset_source preset 1k
Cpreset preset 0 2f
xcp up upb dn dnb rate1 rate0 preset vctrl vdd 0 cp
xlf vctrl vdd 0 lf

.ic v(vctrl)={vstart} v(xlf.zero)={vstart}

.control
setplot const
let icp = vector(4)
let worst = 0

* UP and DN currents over the control window, each rate code
op
let top = v(vdd) - 0.15
let step = (top - 0.25)/30
set window_top = "$&top"
set window_step = "$&step"
setplot const
let code = 0
while code lt 4
  let bit1 = floor(code/2)
  let bit0 = code - 2*bit1
  alterparam rate1 = $&bit1
  alterparam rate0 = $&bit0
  alterparam up_level = 1
  alterparam dn_level = 0
  reset
  dc vtest 0.25 $window_top $window_step
  let up_current = i(vtest)
  set up_plot = "$curplot"
  alterparam up_level = 0
  alterparam dn_level = 1
  reset
  dc vtest 0.25 $window_top $window_step
  let dn_current = -i(vtest)
  let up_current = {$up_plot}.up_current
  let mismatch = 200*abs(up_current - dn_current)/(up_current + dn_current)
  let worst_here = vecmax(mismatch)
  let middle = (up_current[15] + dn_current[15])/2
  echo "code $&code: Icp $&middle A at mid-window, worst mismatch $&worst_here %"
  set got_middle = "$&middle"
  set got_worst = "$&worst_here"
  setplot const
  let icp[code] = $got_middle
  if $got_worst gt worst
    let worst = $got_worst
  end
  let code = code + 1
end
alterparam up_level = 0
alterparam dn_level = 0
alterparam rate1 = 0
alterparam rate0 = 1

* supply sensitivity of Icp, code 1, vdd +-5 %
alterparam up_level = 1
reset
op
let low_vdd = 0.95*v(vdd)
let high_vdd = 1.05*v(vdd)
set got_low_vdd = "$&low_vdd"
set got_high_vdd = "$&high_vdd"
alter vdd = $got_low_vdd
op
let low_current = i(vtest)
set got_low = "$&low_current"
alter vdd = $got_high_vdd
op
let high_current = i(vtest)
set got_high = "$&high_current"
alterparam up_level = 0
setplot const

* preset from an empty filter
alterparam preset_at = 10e-9
alterparam vstart = 0
reset
* The preset run uses Gear steps. Trapezoidal steps of 0.5 ns ring on the
* stiff amplifier nodes and stall.
option method=gear
tran 0.1n 1.21u 0 0.5n
meas tran m_preset_v find v(vctrl) at=1.2u
let error_ctrl = abs(v(vctrl) - m_preset_v)
let error_zero = abs(v(xlf.zero) - m_preset_v)
let error_both = (error_ctrl + error_zero + abs(error_ctrl - error_zero))/2
meas tran m_settle_ctrl when error_ctrl=0.01 fall=last
meas tran m_settle when error_both=0.01 fall=last
set got_preset_v = "$&m_preset_v"
set got_settle = "$&m_settle"
set got_settle_ctrl = "$&m_settle_ctrl"

* lock: equal UP and DN pulses of 25 and 40 ps, vctrl at the preset level
setplot const
let glitch = vector(2)
let widths = vector(2)
let widths[0] = 25e-12
let widths[1] = 40e-12
alterparam preset_at = 1
alterparam clock_at = 400p
alterparam vstart = $got_preset_v
let run = 0
while run lt 2
  let width = widths[run]
  alterparam width = $&width
  reset
  option method=trap
  tran 5p 10.4n 0 5p
  set lock_plot = "$curplot"
  meas tran m_ripple pp v(vctrl) from=3.5n to=10.4n
  let ripple = 1e3*m_ripple
  echo "pulses of $&width s: vctrl ripple $&ripple mV"
  set got_ripple = "$&ripple"
  setplot const
  let glitch[run] = $got_ripple
  let run = run + 1
end

* input capacitance from the charge on the second rising edge, 40 ps run
setplot $lock_plot
let half = v(vdd)[0]/2
meas tran m_up_rise when v(up)=$&half rise=2
meas tran m_dn_rise when v(dn)=$&half rise=2
let from_up = m_up_rise - 20e-12
let to_up = m_up_rise + 15e-12
let from_dn = m_dn_rise - 20e-12
let to_dn = m_dn_rise + 15e-12
meas tran m_charge_up integ i(vsense_up) from=$&from_up to=$&to_up
meas tran m_charge_upb integ i(vsense_upb) from=$&from_up to=$&to_up
meas tran m_charge_dn integ i(vsense_dn) from=$&from_dn to=$&to_dn
meas tran m_charge_dnb integ i(vsense_dnb) from=$&from_dn to=$&to_dn
let cin_up_ff = 1e15*m_charge_up/v(vdd)[0]
let cin_upb_ff = -1e15*m_charge_upb/v(vdd)[0]
let cin_dn_ff = 1e15*m_charge_dn/v(vdd)[0]
let cin_dnb_ff = -1e15*m_charge_dnb/v(vdd)[0]
set got_cin_up = "$&cin_up_ff"
set got_cin_upb = "$&cin_upb_ff"
set got_cin_dn = "$&cin_dn_ff"
set got_cin_dnb = "$&cin_dnb_ff"

* figures
setplot const
let index = 0
while index lt 4
  let icp_ua = 1e6*icp[index]
  echo "icp_ua = $&icp_ua"
  let index = index + 1
end
let mismatch_pct = worst
echo "mismatch_pct = $&mismatch_pct"
let icp_vdd_sens = (($got_high - $got_low)/icp[1])/0.1
echo "icp_vdd_sens = $&icp_vdd_sens"
let preset_v = $got_preset_v
let preset_ns = 1e9*($got_settle - 10e-9)
let preset_vctrl_ns = 1e9*($got_settle_ctrl - 10e-9)
echo "preset_v = $&preset_v"
echo "preset_ns = $&preset_ns"
echo "preset_vctrl_ns = $&preset_vctrl_ns"
let glitch_mv = vecmax(glitch)
echo "glitch_mv = $&glitch_mv"
echo "cin_up_ff = $got_cin_up"
echo "cin_upb_ff = $got_cin_upb"
echo "cin_dn_ff = $got_cin_dn"
echo "cin_dnb_ff = $got_cin_dnb"

* Icp times R at rfac 0.8, 1.0 and 1.2, code 1
let products = vector(3)
let index = 0
while index lt 3
  let factor = 0.8 + 0.2*index
  alterparam rfac = $&factor
  alterparam up_level = 1
  reset
  op
  let product = abs(1e3*i(vtest)/i(vprobe))
  echo "icp_r_mv = $&product"
  set got_product = "$&product"
  setplot const
  let products[index] = $got_product
  let index = index + 1
end
let icp_r_spread_pct = 100*(vecmax(products) - vecmin(products))/products[1]
echo "icp_r_spread_pct = $&icp_r_spread_pct"
.endc
.end
