* Loop filter
.subckt lf vctrl preset vdd vss r=2.2k c1=47p c2=0.8p
Rzero vctrl zero {r*rfac} $ zero near 1.5 MHz with c1, low 4kTR noise
Cintegral zero vss {c1*cfac} $ integrating capacitor
Cripple vctrl vss {c2*cfac} $ ripple pole, c1/c2 near 59

* Short R while preset is high, so that the pump's preset charges C1 directly
* rather than through R (R times C1 is 149 ns at ss).
Npreset_b_p preset_b preset vdd vdd pmos_lvt l=20n nfin=2 $ drives the wide switch
Npreset_b_n preset_b preset vss vss nmos_lvt l=20n nfin=2 $ drives the wide switch
Nshort_p zero preset_b vctrl vdd pmos_lvt l=20n nfin=64 $ well below R near 0.68 of vdd

* wire load
Cw_zero zero vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_preset_b preset_b vss {cwire}
.ends lf
