* telduty top level

* Everything but the ring and divider, so that a run can put a model in their place
.subckt telduty_core ref fb outp vring clk_out wide clr sel
+ m5 m4 m3 m2 m1 m0 icp1 icp0 preset en
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
Xpfd ref fb clr up upb dn dnb wide vdd vss pfd
Xcp up upb dn dnb icp1 icp0 preset vctrl vdd vss cp
Xlf vctrl preset vdd vss lf
Xldo vctrl en vring vdd vss ldo
Xpwm outp m5 m4 m3 m2 m1 m0 shaped vdd vss pwm
Xobuf shaped clk_out vdd vss obuf
Xpwc clk_out sel
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss pwc
.ends telduty_core

* The whole IP; fb goes out to the logic's counter
.subckt telduty ref clk_out wide clr sel
+ m5 m4 m3 m2 m1 m0 b3 b2 b1 b0 icp1 icp0 s1 s0 preset en rstb fb
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
Xcore ref fb outp vring clk_out wide clr sel
+ m5 m4 m3 m2 m1 m0 icp1 icp0 preset en
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss telduty_core
Xring vring b3 b2 b1 b0 outp outn vdd vss ring
Xdiv outp s1 s0 rstb fb vdd vss div
.ends telduty
