* Pulsewidth converter

* Falling stage: d falls one stage delay after prev rises, while xb is low
.subckt pwc_fall x xb prev d vdd vss
Npre d x vdd vdd pmos_lvt l=20n nfin=2 $ restores d between windows, its drain is most of the stage load
Nev d prev xb vss nmos_lvt l=20n nfin=1 $ minimum, so that a stage takes 5 ps at ff
Cd d vss {cwire}
.ends pwc_fall

* Rising stage: d rises one stage delay after prev falls, while x is high
.subckt pwc_rise x xb prev d vdd vss
Npre d xb vss vss nmos_lvt l=20n nfin=2 $ restores d between windows, its drain is most of the stage load
Nev d prev x vdd pmos_lvt l=20n nfin=2 $ one fin more than the falling stage, for a similar delay
Cd d vss {cwire}
.ends pwc_rise

* Latch on a falling stage: q set while d is low, held until the clear pulse
.subckt pwc_latch_fall d clr clrb q vdd vss
Nset q d vdd vdd pmos_lvt l=20n nfin=3 $ three times Nkn, so a set always wins
Nfp f q vdd vdd pmos_lvt l=20n nfin=1 $ feedback, minimum
Nfn f q clr vss nmos_lvt l=20n nfin=1 $ feedback, clr lifts f during the clear
Nkp q f clrb vdd pmos_lvt l=20n nfin=1 $ keeper of a set bit, clrb pulls q down during the clear
Nkn q f vss vss nmos_lvt l=20n nfin=1 $ keeper of a clear bit, minimum
Cq q vss {cwire}
Cf f vss {cwire}
.ends pwc_latch_fall

* Latch on a rising stage: q set while d is high, held until the clear pulse
.subckt pwc_latch_rise d clr clrb q vdd vss
Nset qb d vss vss nmos_lvt l=20n nfin=3 $ three times Nkp, so a set always wins
Nqp q qb clrb vdd pmos_lvt l=20n nfin=1 $ output, clrb pulls q down during the clear
Nqn q qb vss vss nmos_lvt l=20n nfin=1 $ output, minimum
Nkp qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper of a clear bit, minimum
Nkn qb q clr vss nmos_lvt l=20n nfin=1 $ keeper of a set bit, clr lifts qb during the clear
Cqb qb vss {cwire}
Cq q vss {cwire}
.ends pwc_latch_rise

.subckt pwc ck sel q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31
+ q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9
+ q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
* sel buffers
Ns1p selb sel vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Ns1n selb sel vss vss nmos_lvt l=20n nfin=1 $ static select, minimum
Ns2p selt selb vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Ns2n selt selb vss vss nmos_lvt l=20n nfin=1 $ static select, minimum

* Delayed sel for the clear pulse and the mux
Ndl0p dl0 selt vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl0n dl0 selt vss vss nmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl1p dl1 dl0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl1n dl1 dl0 vss vss nmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl2p dl2 dl1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl2n dl2 dl1 vss vss nmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl3p dl3 dl2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl3n dl3 dl2 vss vss nmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl4p dl4 dl3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl4n dl4 dl3 vss vss nmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl5p dl5 dl4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl5n dl5 dl4 vss vss nmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl6p dl6 dl5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl6n dl6 dl5 vss vss nmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl7p dl7 dl6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl7n dl7 dl6 vss vss nmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl8p dl8 dl7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl8n dl8 dl7 vss vss nmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl9p dl9 dl8 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width
Ndl9n dl9 dl8 vss vss nmos_lvt l=20n nfin=1 $ minimum, the chain sets the clear width

* Clear pulse: selt XOR dl9
Ncp1pa cp1 selt vdd vdd pmos_lvt l=20n nfin=1 $ control logic, minimum
Ncp1pb cp1 dl8 vdd vdd pmos_lvt l=20n nfin=1 $ control logic, minimum
Ncp1na cp1 selt cp1m vss nmos_lvt l=20n nfin=2 $ stack of two, doubled
Ncp1nb cp1m dl8 vss vss nmos_lvt l=20n nfin=2 $ stack of two, doubled
Ncp2pa cp2 selb vdd vdd pmos_lvt l=20n nfin=1 $ control logic, minimum
Ncp2pb cp2 dl9 vdd vdd pmos_lvt l=20n nfin=1 $ control logic, minimum
Ncp2na cp2 selb cp2m vss nmos_lvt l=20n nfin=2 $ stack of two, doubled
Ncp2nb cp2m dl9 vss vss nmos_lvt l=20n nfin=2 $ stack of two, doubled
Nclrpa clr cp1 vdd vdd pmos_lvt l=20n nfin=2 $ drives the clear buffers
Nclrpb clr cp2 vdd vdd pmos_lvt l=20n nfin=2 $ drives the clear buffers
Nclrna clr cp1 clrm vss nmos_lvt l=20n nfin=2 $ drives the clear buffers
Nclrnb clrm cp2 vss vss nmos_lvt l=20n nfin=2 $ drives the clear buffers

* Clear buffers: clrb0 gates x early, clr1 and clrb clear the latches
Nc4p clrb0 clr vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the x gate and the next buffer
Nc4n clrb0 clr vss vss nmos_lvt l=20n nfin=2 $ fans out to the x gate and the next buffer
Nc5p clr1 clrb0 vdd vdd pmos_lvt l=20n nfin=6 $ clear rail of 48 latch devices, fan-out three from clrb0
Nc5n clr1 clrb0 vss vss nmos_lvt l=20n nfin=6 $ clear rail of 48 latch devices, fan-out three from clrb0
Nc6p clrb clr1 vdd vdd pmos_lvt l=20n nfin=8 $ clear rail of 48 latch devices
Nc6n clrb clr1 vss vss nmos_lvt l=20n nfin=8 $ clear rail of 48 latch devices

* Clock input: cka = not ck, ckt = ck
Ni1p cka ck vdd vdd pmos_lvt l=20n nfin=4 $ 4:3 offsets the buffer's slower falling edge
Ni1n cka ck vss vss nmos_lvt l=20n nfin=3 $ 4:3 offsets the buffer's slower falling edge
Ni2p ckt cka vdd vdd pmos_lvt l=20n nfin=2 $ second inversion, light load on cka
Ni2n ckt cka vss vss nmos_lvt l=20n nfin=2 $ second inversion, light load on cka
Ndp ckd ckt vdd vdd pmos_lvt l=20n nfin=2 $ dummy inverter, loads ckt as the second inverter loads cka
Ndn ckd ckt vss vss nmos_lvt l=20n nfin=2 $ dummy inverter, loads ckt as the second inverter loads cka

* Phase mux: ckt for sel = 0, cka for sel = 1
Nt0n ckt dl4 xm vss nmos_lvt l=20n nfin=2 $ pair matches the other transmission gate
Nt0p ckt dl5 xm vdd pmos_lvt l=20n nfin=2 $ pair matches the other transmission gate
Nt1n cka dl5 xm vss nmos_lvt l=20n nfin=2 $ pair matches the other transmission gate
Nt1p cka dl4 xm vdd pmos_lvt l=20n nfin=2 $ pair matches the other transmission gate

* Gate x low during the clear pulse
Ngpa xg xm vdd vdd pmos_lvt l=20n nfin=2 $ same edge in both phases, so its skew cancels
Ngpb xg clrb0 vdd vdd pmos_lvt l=20n nfin=2 $ same edge in both phases, so its skew cancels
Ngna xg xm xgm vss nmos_lvt l=20n nfin=2 $ same edge in both phases, so its skew cancels
Ngnb xgm clrb0 vss vss nmos_lvt l=20n nfin=2 $ same edge in both phases, so its skew cancels

* x and xb: the window, and the supply of the chain while it is open
Nqp xq xg vdd vdd pmos_lvt l=20n nfin=6 $ drives the pass gate and the xb inverter
Nqn xq xg vss vss nmos_lvt l=20n nfin=6 $ drives the pass gate and the xb inverter
Ntn xq vdd x vss nmos_lvt l=20n nfin=4 $ pass gate in place of an inverter, x within 2 ps of xb
Ntp xq vss x vdd pmos_lvt l=20n nfin=4 $ pass gate in place of an inverter, x within 2 ps of xb
Nxp xb xq vdd vdd pmos_lvt l=20n nfin=10 $ drives 24 restoring gates and 24 stage sources, as the pass gate does for x
Nxn xb xq vss vss nmos_lvt l=20n nfin=10 $ drives 24 restoring gates and 24 stage sources, as the pass gate does for x

* Chain: falling stages on even bits, rising stages on odd bits
Xs0 x xb x d0 vdd vss pwc_fall
Xs1 x xb d0 d1 vdd vss pwc_rise
Xs2 x xb d1 d2 vdd vss pwc_fall
Xs3 x xb d2 d3 vdd vss pwc_rise
Xs4 x xb d3 d4 vdd vss pwc_fall
Xs5 x xb d4 d5 vdd vss pwc_rise
Xs6 x xb d5 d6 vdd vss pwc_fall
Xs7 x xb d6 d7 vdd vss pwc_rise
Xs8 x xb d7 d8 vdd vss pwc_fall
Xs9 x xb d8 d9 vdd vss pwc_rise
Xs10 x xb d9 d10 vdd vss pwc_fall
Xs11 x xb d10 d11 vdd vss pwc_rise
Xs12 x xb d11 d12 vdd vss pwc_fall
Xs13 x xb d12 d13 vdd vss pwc_rise
Xs14 x xb d13 d14 vdd vss pwc_fall
Xs15 x xb d14 d15 vdd vss pwc_rise
Xs16 x xb d15 d16 vdd vss pwc_fall
Xs17 x xb d16 d17 vdd vss pwc_rise
Xs18 x xb d17 d18 vdd vss pwc_fall
Xs19 x xb d18 d19 vdd vss pwc_rise
Xs20 x xb d19 d20 vdd vss pwc_fall
Xs21 x xb d20 d21 vdd vss pwc_rise
Xs22 x xb d21 d22 vdd vss pwc_fall
Xs23 x xb d22 d23 vdd vss pwc_rise
Xs24 x xb d23 d24 vdd vss pwc_fall
Xs25 x xb d24 d25 vdd vss pwc_rise
Xs26 x xb d25 d26 vdd vss pwc_fall
Xs27 x xb d26 d27 vdd vss pwc_rise
Xs28 x xb d27 d28 vdd vss pwc_fall
Xs29 x xb d28 d29 vdd vss pwc_rise
Xs30 x xb d29 d30 vdd vss pwc_fall
Xs31 x xb d30 d31 vdd vss pwc_rise
Xs32 x xb d31 d32 vdd vss pwc_fall
Xs33 x xb d32 d33 vdd vss pwc_rise
Xs34 x xb d33 d34 vdd vss pwc_fall
Xs35 x xb d34 d35 vdd vss pwc_rise
Xs36 x xb d35 d36 vdd vss pwc_fall
Xs37 x xb d36 d37 vdd vss pwc_rise
Xs38 x xb d37 d38 vdd vss pwc_fall
Xs39 x xb d38 d39 vdd vss pwc_rise
Xs40 x xb d39 d40 vdd vss pwc_fall
Xs41 x xb d40 d41 vdd vss pwc_rise
Xs42 x xb d41 d42 vdd vss pwc_fall
Xs43 x xb d42 d43 vdd vss pwc_rise
Xs44 x xb d43 d44 vdd vss pwc_fall
Xs45 x xb d44 d45 vdd vss pwc_rise
Xs46 x xb d45 d46 vdd vss pwc_fall
Xs47 x xb d46 d47 vdd vss pwc_rise

* Latches
Xl0 d0 clr1 clrb q0 vdd vss pwc_latch_fall
Xl1 d1 clr1 clrb q1 vdd vss pwc_latch_rise
Xl2 d2 clr1 clrb q2 vdd vss pwc_latch_fall
Xl3 d3 clr1 clrb q3 vdd vss pwc_latch_rise
Xl4 d4 clr1 clrb q4 vdd vss pwc_latch_fall
Xl5 d5 clr1 clrb q5 vdd vss pwc_latch_rise
Xl6 d6 clr1 clrb q6 vdd vss pwc_latch_fall
Xl7 d7 clr1 clrb q7 vdd vss pwc_latch_rise
Xl8 d8 clr1 clrb q8 vdd vss pwc_latch_fall
Xl9 d9 clr1 clrb q9 vdd vss pwc_latch_rise
Xl10 d10 clr1 clrb q10 vdd vss pwc_latch_fall
Xl11 d11 clr1 clrb q11 vdd vss pwc_latch_rise
Xl12 d12 clr1 clrb q12 vdd vss pwc_latch_fall
Xl13 d13 clr1 clrb q13 vdd vss pwc_latch_rise
Xl14 d14 clr1 clrb q14 vdd vss pwc_latch_fall
Xl15 d15 clr1 clrb q15 vdd vss pwc_latch_rise
Xl16 d16 clr1 clrb q16 vdd vss pwc_latch_fall
Xl17 d17 clr1 clrb q17 vdd vss pwc_latch_rise
Xl18 d18 clr1 clrb q18 vdd vss pwc_latch_fall
Xl19 d19 clr1 clrb q19 vdd vss pwc_latch_rise
Xl20 d20 clr1 clrb q20 vdd vss pwc_latch_fall
Xl21 d21 clr1 clrb q21 vdd vss pwc_latch_rise
Xl22 d22 clr1 clrb q22 vdd vss pwc_latch_fall
Xl23 d23 clr1 clrb q23 vdd vss pwc_latch_rise
Xl24 d24 clr1 clrb q24 vdd vss pwc_latch_fall
Xl25 d25 clr1 clrb q25 vdd vss pwc_latch_rise
Xl26 d26 clr1 clrb q26 vdd vss pwc_latch_fall
Xl27 d27 clr1 clrb q27 vdd vss pwc_latch_rise
Xl28 d28 clr1 clrb q28 vdd vss pwc_latch_fall
Xl29 d29 clr1 clrb q29 vdd vss pwc_latch_rise
Xl30 d30 clr1 clrb q30 vdd vss pwc_latch_fall
Xl31 d31 clr1 clrb q31 vdd vss pwc_latch_rise
Xl32 d32 clr1 clrb q32 vdd vss pwc_latch_fall
Xl33 d33 clr1 clrb q33 vdd vss pwc_latch_rise
Xl34 d34 clr1 clrb q34 vdd vss pwc_latch_fall
Xl35 d35 clr1 clrb q35 vdd vss pwc_latch_rise
Xl36 d36 clr1 clrb q36 vdd vss pwc_latch_fall
Xl37 d37 clr1 clrb q37 vdd vss pwc_latch_rise
Xl38 d38 clr1 clrb q38 vdd vss pwc_latch_fall
Xl39 d39 clr1 clrb q39 vdd vss pwc_latch_rise
Xl40 d40 clr1 clrb q40 vdd vss pwc_latch_fall
Xl41 d41 clr1 clrb q41 vdd vss pwc_latch_rise
Xl42 d42 clr1 clrb q42 vdd vss pwc_latch_fall
Xl43 d43 clr1 clrb q43 vdd vss pwc_latch_rise
Xl44 d44 clr1 clrb q44 vdd vss pwc_latch_fall
Xl45 d45 clr1 clrb q45 vdd vss pwc_latch_rise
Xl46 d46 clr1 clrb q46 vdd vss pwc_latch_fall
Xl47 d47 clr1 clrb q47 vdd vss pwc_latch_rise

* Full-swing clear of every bit. With ss devices at -40 C the clear rails alone
* left a bit near its trip point. The devices are placed after the latches, so the
* converter bench's mismatch draws of the older devices stay as they were.
Nclr0 q0 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr1 q1 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr2 q2 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr3 q3 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr4 q4 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr5 q5 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr6 q6 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr7 q7 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr8 q8 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr9 q9 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr10 q10 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr11 q11 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr12 q12 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr13 q13 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr14 q14 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr15 q15 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr16 q16 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr17 q17 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr18 q18 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr19 q19 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr20 q20 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr21 q21 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr22 q22 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr23 q23 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr24 q24 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr25 q25 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr26 q26 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr27 q27 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr28 q28 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr29 q29 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr30 q30 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr31 q31 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr32 q32 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr33 q33 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr34 q34 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr35 q35 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr36 q36 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr37 q37 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr38 q38 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr39 q39 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr40 q40 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr41 q41 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr42 q42 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr43 q43 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr44 q44 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr45 q45 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr46 q46 clr1 vss vss nmos_lvt l=20n nfin=1
Nclr47 q47 clr1 vss vss nmos_lvt l=20n nfin=1

* Wire load
Cwselb selb vss {cwire}
Cwselt selt vss {cwire}
Cwdl0 dl0 vss {cwire}
Cwdl1 dl1 vss {cwire}
Cwdl2 dl2 vss {cwire}
Cwdl3 dl3 vss {cwire}
Cwdl4 dl4 vss {cwire}
Cwdl5 dl5 vss {cwire}
Cwdl6 dl6 vss {cwire}
Cwdl7 dl7 vss {cwire}
Cwdl8 dl8 vss {cwire}
Cwdl9 dl9 vss {cwire}
Cwcp1 cp1 vss {cwire}
Cwcp1m cp1m vss {cwire}
Cwcp2 cp2 vss {cwire}
Cwcp2m cp2m vss {cwire}
Cwclr clr vss {cwire}
Cwclrm clrm vss {cwire}
Cwclrb0 clrb0 vss {cwire}
Cwclr1 clr1 vss {cwire}
Cwclrb clrb vss {cwire}
Cwcka cka vss {cwire}
Cwckt ckt vss {cwire}
Cwckd ckd vss {cwire}
Cwxm xm vss {cwire}
Cwxg xg vss {cwire}
Cwxgm xgm vss {cwire}
Cwxq xq vss {cwire}
Cwxb xb vss {cwire}
Cwx x vss {cwire}
.ends pwc
