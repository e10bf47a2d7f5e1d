regulator testbench

* feed the block
vdd vdd 0 {vdd}
vrf rfref 0 {rfac}
ven en 0 dc {vdd} pulse({vdd} {vdd} 0 10p 10p 1 2)

* step the control voltage through a series source
vct vctrl vstep dc 0.4 ac 0
vstp vstep 0 dc 0 pulse(0 0 0 10p 10p 1 2)

xdut vctrl en vring vdd 0 ldo

* load with a diode sized to the ring's average current, plus a step source
Nload vring vring 0 0 nmos_lvt l=20n nfin=100
iload vring 0 dc 0 pulse(0 0 0 20p 20p 1 2)

* open the loop at the sense line by opening Rs and driving fb through Cb
Lb vring xdut.fb 1e3
Cb xdut.fb inj 1e-18
vinj inj 0 dc 0 ac 0

* feed the ring from its own source, or from vring through Rlk
vrm rm 0 dc 0
Rm rm rsup 1m
Rlk vring rsup 1e12
vddr vddr 0 {vdd}
vband band 0 {vdd}
xring rsup band band band band outp outn vddr 0 ring
ikick xring.p0 0 dc 0 pulse(0 0 20p 10p 10p 30p 1)

.control
set noaskquit

* read the corner
op
let vd = v(vdd)
set vd = "$&vd"
let vtop = vd - 0.15
set vtop = "$&vtop"
set vmid = 0.4
let vlim = vd - 0.1
set vlim = "$&vlim"
let rsense = 2 * v(rfref)
set rsense = "$&rsense"
echo "regulator: supply $vd V, window 0.25 to $vtop V"

* start the running worst cases
set errmax = 0
set bwmin = 100000
set pmmin = 180
set bwring = 100000
set pmring = 180
set ringmin = 1
set biasmax = 0
set n10max = 0
set n150max = 0
set nf = 100
set nfmid = 100
set nftop = 100

* measure the ring's average current at each point, block disabled
set npoints = 7
set rings = ( )
alter ven dc = 0
set k = 0
while $k < $npoints
  compose points values 0.25 0.30 0.35 0.40 0.45 0.50 $vtop
  let pt = points[$k]
  set pt = "$&pt"
  alter vrm dc = $pt
  alter @ikick[pulse] = [ 0 50u 20p 10p 10p 30p 1 ]
  tran 2p 4n
  linearize i(vrm)
  let iring = -mean(i(vrm)[1000,2000])
  set rings = ( $rings "$&iring" )
  if iring < $ringmin
    set ringmin = "$&iring"
  end
  echo "point $pt V: ring draws $&iring A"
  let k = $k + 1
  set k = "$&k"
end
alter @ikick[pulse] = [ 0 0 20p 10p 10p 30p 1 ]
alter vrm dc = 0
alter ven dc = $vd

* walk the window
set k = 0
while $k < $npoints
  compose points values 0.25 0.30 0.35 0.40 0.45 0.50 $vtop
  let pt = points[$k]
  set pt = "$&pt"
  let j = $k + 1
  set j = "$&j"
  set iring = $rings[$j]
  alter vct dc = $pt

  * run twice: the specified load (at least 0.5 mA), then the ring's own current
  set mode = 0
  while $mode < 2
    let target = $iring
    if $mode = 0
      if target < 0.5e-3
        let target = 0.5e-3
      end
    end
    set target = "$&target"

    * match the diode load in two passes
    alter @nload[nfin] = $nf
    op
    let nfnew = $nf * $target / @nload[ids]
    set nf = "$&nfnew"
    alter @nload[nfin] = $nf
    op
    let nfnew = $nf * $target / @nload[ids]
    set nf = "$&nfnew"
    alter @nload[nfin] = $nf
    op
    let err = abs(v(vring) - v(vctrl)) * 1000
    let bias = (-i(vdd) - @nload[ids]) * v(vdd) * 1e6
    let iload = @nload[ids] * 1000
    set pload = "$&iload"
    set perr = "$&err"
    set pbias = "$&bias"
    if $mode = 0
      if err > $errmax
        set errmax = "$&err"
      end
      if bias > $biasmax
        set biasmax = "$&bias"
      end
      if $k = 3
        set nfmid = "$nf"
      end
      if $k = 6
        set nftop = "$nf"
      end
    end

    * find the closed-loop bandwidth
    alter vct ac = 1
    ac dec 40 1e6 1e11
    let db = vdb(vring)
    let f = real(frequency)
    let n = length(db)
    let i = 1
    let bw = f[n-1]
    while i < n
      if db[i] < -3
        let x = (-3 - db[i-1]) / (db[i] - db[i-1])
        let bw = f[i-1] * (f[i] / f[i-1]) ^ x
        let i = n
      end
      let i = i + 1
    end
    let bw = bw / 1e6
    set pbw = "$&bw"

    * estimate the loop gain from the closed loop as H / (1 - H), as a check
    let h = v(vring) / v(vctrl)
    let t = h / (1 - h)
    let m = mag(t)
    let ph = ph(t) * 180 / pi
    let i = 1
    let pmest = 180
    while i < n - 12
      if m[i] < 1
        if m[i-1] >= 1
          if vecmax(m[i,i+12]) < 1
            let pmest = 180 + ph[i]
            if pmest > 180
              let pmest = pmest - 360
            end
            let i = n
          end
        end
      end
      let i = i + 1
    end
    set pmest = "$&pmest"
    alter vct ac = 0

    * open the loop and take the phase margin where the gain falls below one for good,
    * keeping the lower of this and the closed-loop estimate
    alter r.xdut.rs resistance = 1e15
    alter cb capacitance = 1
    alter vinj ac = 1
    ac dec 40 1 1e11
    let t = -v(vring) / v(xdut.fb)
    let m = mag(t)
    let ph = ph(t) * 180 / pi
    let f = real(frequency)
    let n = length(m)
    let i = 1
    let pm = -1
    let ugf = 0
    while i < n - 12
      if m[i] < 1
        if m[i-1] >= 1
          if vecmax(m[i,i+12]) < 1
            let x = (0 - db(m[i-1])) / (db(m[i]) - db(m[i-1]))
            let ugf = f[i-1] * (f[i] / f[i-1]) ^ x
            let pm = 180 + ph[i]
            if pm > 180
              let pm = pm - 360
            end
            let i = n
          end
        end
      end
      let i = i + 1
    end
    let ugf = ugf / 1e6
    if pm > $pmest
      let pm = $pmest
    end
    set pugf = "$&ugf"
    set ppm = "$&pm"
    alter vinj ac = 0
    alter cb capacitance = 1e-18
    alter r.xdut.rs resistance = $rsense

    if $mode = 0
      if $pbw < $bwmin
        set bwmin = "$pbw"
      end
      if $ppm < $pmmin
        set pmmin = "$ppm"
      end

      * take the output noise at both ends of the band
      noise v(vring) vct lin 1 10e6 10e6
      let n10 = onoise_spectrum * 1e9
      set pn10 = "$&n10"
      if n10 > $n10max
        set n10max = "$&n10"
      end
      noise v(vring) vct lin 1 150e6 150e6
      let n150 = onoise_spectrum * 1e9
      set pn150 = "$&n150"
      if n150 > $n150max
        set n150max = "$&n150"
      end
      echo "point $pt V, load $pload mA: error $perr mV, bias $pbias uW, bandwidth $pbw MHz, crossover $pugf MHz, margin $ppm deg, noise $pn10 and $pn150 nV/rtHz"
    else
      if $pbw < $bwring
        set bwring = "$pbw"
      end
      if $ppm < $pmring
        set pmring = "$ppm"
      end
      echo "point $pt V, ring's own $pload mA: bandwidth $pbw MHz, crossover $pugf MHz, margin $ppm deg"
    end
    let mode = $mode + 1
    set mode = "$&mode"
  end

  let k = $k + 1
  set k = "$&k"
end

* measure the input capacitance at mid-window
echo "regulator: input capacitance, control step, load step"
alter vct dc = $vmid
alter @nload[nfin] = $nfmid
alter vct ac = 1
ac lin 1 100e6 100e6
let cin = -imag(i(vct)) / (2 * pi * 100e6) * 1e15
set cin = "$&cin"
alter vct ac = 0

* step the control voltage by 10 mV at mid-window
alter @vstp[pulse] = [ 0 10m 2n 10p 10p 1 2 ]
tran 5p 12n
linearize v(vring)
let vr = v(vring)
let t = time
let final = mean(vr[2200,2399])
let i = 2399
let ts = 0
while i > 400
  if abs(vr[i] - final) > 1e-3
    let ts = t[i] - 2n
    let i = 0
  end
  let i = i - 1
end
let over = (vecmax(vr[400,2399]) - final) / 10e-3 * 100
set settle = "$&ts"
set stepover = "$&over"
alter @vstp[pulse] = [ 0 0 0 10p 10p 1 2 ]

* step the load by 0.5 mA at mid-window
alter @iload[pulse] = [ 0 0.5m 2n 20p 20p 1 2 ]
tran 5p 12n
linearize v(vring)
let vr = v(vring)
let t = time
let before = mean(vr[300,399])
let final = mean(vr[2200,2399])
let dip = (before - vecmin(vr[400,2399])) * 1000
let i = 2399
let ts = 0
while i > 400
  if abs(vr[i] - final) > 1e-3
    let ts = t[i] - 2n
    let i = 0
  end
  let i = i - 1
end
set loaddip = "$&dip"
set loadsettle = "$&ts"
alter @iload[pulse] = [ 0 0 0 20p 20p 1 2 ]

* start up at the top of the window
echo "regulator: start-up, dropout, disable"
alter vct dc = $vtop
alter @nload[nfin] = $nftop
alter @ven[pulse] = [ 0 $vd 5n 1n 1n 1 2 ]
tran 50p 300n
linearize v(vring)
let vr = v(vring)
let t = time
let n = length(vr)
let final = vr[n-1]
let peak = vecmax(vr)
let i = n - 1
let tsu = 0
while i > 0
  if abs(vr[i] - final) > 10e-3
    let tsu = t[i] - 5.5n
    let i = 0
  end
  let i = i - 1
end
let margin = ($vlim - peak) * 1000
set startup = "$&tsu"
set startmargin = "$&margin"
alter @ven[pulse] = [ $vd $vd 0 10p 10p 1 2 ]

* sweep the control voltage with 6 mA drawn
alter @nload[nfin] = 0.01
alter iload dc = 6m
dc vct 0.35 0.72 2m
let err = v(vring) - v(vctrl)
let n = length(err)
let i = 0
let drop = 0
while i < n
  if err[i] < -10e-3
    let drop = (v(vdd)[i] - v(vring)[i]) * 1000
    let i = n
  end
  let i = i + 1
end
set dropout = "$&drop"
alter iload dc = 0

* disable
alter ven dc = 0
alter vct dc = $vmid
op
let offp = -i(vdd) * v(vdd) * 1e6
let offv = v(vring) * 1000
set offp = "$&offp"
set offv = "$&offv"
alter ven dc = $vd

* run the ring on vring at mid-window
echo "regulator: ring on vring"
alter rlk resistance = 1m
alter rm resistance = 1e12
alter @ikick[pulse] = [ 0 50u 20p 10p 10p 30p 1 ]
tran 2p 8n
linearize v(vring)
let vr = v(vring)
let sw = abs(mean(vr[2000,4000]) - $vmid) * 1000
let ripple = (vecmax(vr[2000,4000]) - vecmin(vr[2000,4000])) * 1000
set swerr = "$&sw"
set ripple = "$&ripple"

* report
echo "track_err_mv = $errmax"
echo "bw_mhz = $bwmin"
echo "pm_deg = $pmmin"
let x = $settle * 1e9
echo "settle_ns = $&x"
echo "step_overshoot_pct = $stepover"
echo "loadstep_dip_mv = $loaddip"
let x = $loadsettle * 1e9
echo "loadstep_settle_ns = $&x"
echo "bias_uw = $biasmax"
let x = $startup * 1e9
echo "startup_ns = $&x"
echo "startup_margin_mv = $startmargin"
echo "noise_10m_nv = $n10max"
echo "noise_150m_nv = $n150max"
echo "cin_ff = $cin"
echo "dropout_6ma_mv = $dropout"
echo "off_uw = $offp"
echo "off_vring_mv = $offv"
let x = $ringmin * 1000
echo "ring_min_ma = $&x"
echo "bw_ring_mhz = $bwring"
echo "pm_ring_deg = $pmring"
echo "ring_err_mv = $swerr"
echo "ring_ripple_mv = $ripple"
.endc

.end
