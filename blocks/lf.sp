* Loop filter
.subckt lf vctrl vdd vss r=10k c1=12p c2=0.27p
Rzero vctrl zero {r*rfac} $ zero near 1.3 MHz with c1
Cintegral zero vss {c1*cfac} $ integrating capacitor
Cripple vctrl vss {c2*cfac} $ ripple pole, c1/c2 near 45
Cw_zero zero vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends lf
