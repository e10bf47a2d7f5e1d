* pulsewidth modulator
.subckt pwm in m5 m4 m3 m2 m1 m0 out vdd vss

* code buffers
* A low line enables its loads. The nmos sizes follow the bit weight, so every line bounces
* by the same fraction when the load channels discharge into it.
Nb5p b5 m5 vdd vdd pmos_lvt l=20n nfin=8 $ recharges the largest line within a period
Nb5n b5 m5 vss vss nmos_lvt l=20n nfin=16 $ holds the line against the channel charge
Nb4p b4 m4 vdd vdd pmos_lvt l=20n nfin=4 $ half of bit 5
Nb4n b4 m4 vss vss nmos_lvt l=20n nfin=8 $ half of bit 5
Nb3p b3 m3 vdd vdd pmos_lvt l=20n nfin=2 $ quarter of bit 5
Nb3n b3 m3 vss vss nmos_lvt l=20n nfin=4 $ quarter of bit 5
Nb2p b2 m2 vdd vdd pmos_lvt l=20n nfin=1 $ smallest pmos
Nb2n b2 m2 vss vss nmos_lvt l=20n nfin=2 $ eighth of bit 5
Nb1p b1 m1 vdd vdd pmos_lvt l=20n nfin=1 $ smallest pmos
Nb1n b1 m1 vss vss nmos_lvt l=20n nfin=1 $ smallest nmos
Nb0p b0 m0 vdd vdd pmos_lvt l=20n nfin=1 $ smallest pmos
Nb0n b0 m0 vss vss nmos_lvt l=20n nfin=1 $ smallest nmos

* fall path from the input's falling edge
Nf0p f0 in vdd vdd pmos_lvt l=20n nfin=2 $ minimum, small load on in
Nf0n f0 in vss vss nmos_lvt l=20n nfin=2 $ minimum, small load on in
Xf1 f0 f1 b5 b4 b3 b2 b1 b0 vdd vss pwm_cell
Xf2 f1 f2 b5 b4 b3 b2 b1 b0 vdd vss pwm_cell
Xf3 f2 f3 b5 b4 b3 b2 b1 b0 vdd vss pwm_cell
Xf4 f3 f4 b5 b4 b3 b2 b1 b0 vdd vss pwm_cell
Xf5 f4 f5 b5 b4 b3 b2 b1 b0 vdd vss pwm_cell
Xf6 f5 f6 b5 b4 b3 b2 b1 b0 vdd vss pwm_cell
Xf7 f6 f7 b5 b4 b3 b2 b1 b0 vdd vss pwm_cell
Xf8 f7 f8 b5 b4 b3 b2 b1 b0 vdd vss pwm_cell

* rise path from the input's rising edge
* It copies the fall path with its load fixed, so the middle code stays near half a
* period at every corner.
Nr0p r0 in vdd vdd pmos_lvt l=20n nfin=2 $ minimum, small load on in
Nr0n r0 in vss vss nmos_lvt l=20n nfin=2 $ minimum, small load on in
Nrap ra r0 vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Nran ra r0 vss vss nmos_lvt l=20n nfin=2 $ minimum
Xr1 ra r1 vdd vss pwm_mid
Xr2 r1 r2 vdd vss pwm_mid
Xr3 r2 r3 vdd vss pwm_mid
Xr4 r3 r4 vdd vss pwm_mid
Xr5 r4 r5 vdd vss pwm_mid
Xr6 r5 r6 vdd vss pwm_mid
Xr7 r6 r7 vdd vss pwm_mid
Xr8 r7 r8 vdd vss pwm_mid

* edge pulses
Xset r8 setb vdd vss pwm_pulse
Xreset f8 resetb vdd vss pwm_pulse
Nrsp reset resetb vdd vdd pmos_lvt l=20n nfin=4 $ fast rise into the pull-down gate
Nrsn reset resetb vss vss nmos_lvt l=20n nfin=2 $ minimum

* output set and reset by the pulses, held by a keeper in between
Nup out setb vdd vdd pmos_lvt l=20n nfin=8 $ four times the keeper nmos
Ndn out reset vss vss nmos_lvt l=20n nfin=4 $ eight times the keeper pmos
Nkp outb out vdd vdd pmos_lvt l=20n nfin=1 $ smallest
Nkn outb out vss vss nmos_lvt l=20n nfin=1 $ smallest
Nhp out outb vdd vdd pmos_lvt l=20n nfin=1 $ weak hold, smallest
Nhn out outb vss vss nmos_lvt l=20n nfin=1 $ weak hold, smallest

* wire load
Cb5 b5 vss {cwire}
Cb4 b4 vss {cwire}
Cb3 b3 vss {cwire}
Cb2 b2 vss {cwire}
Cb1 b1 vss {cwire}
Cb0 b0 vss {cwire}
Cf0 f0 vss {cwire}
Cf1 f1 vss {cwire}
Cf2 f2 vss {cwire}
Cf3 f3 vss {cwire}
Cf4 f4 vss {cwire}
Cf5 f5 vss {cwire}
Cf6 f6 vss {cwire}
Cf7 f7 vss {cwire}
Cf8 f8 vss {cwire}
Cr0 r0 vss {cwire}
Cra ra vss {cwire}
Cr1 r1 vss {cwire}
Cr2 r2 vss {cwire}
Cr3 r3 vss {cwire}
Cr4 r4 vss {cwire}
Cr5 r5 vss {cwire}
Cr6 r6 vss {cwire}
Cr7 r7 vss {cwire}
Cr8 r8 vss {cwire}
Csetb setb vss {cwire}
Cresetb resetb vss {cwire}
Creset reset vss {cwire}
Coutb outb vss {cwire}
Cout out vss {cwire}
.ends pwm

* delay cell, a rising input pulls x down through the loads enabled by b5..b0
* The loads are nmos gates on x with source and drain on the code line. An enabled load
* has an inverted channel while x falls through half supply, and a disabled one has none.
.subckt pwm_cell a y b5 b4 b3 b2 b1 b0 vdd vss
Ndp x a vdd vdd pmos_lvt l=20n nfin=2 $ idle edge, settles x within half a period at code 63
Ndn x a vss vss nmos_lvt l=20n nfin=2 $ sets the delay of one load fin, about 0.19 ps
Nl5 b5 x b5 vss nmos_lvt l=20n nfin=32 $ 32 units of one fin
Nl4 b4 x b4 vss nmos_lvt l=20n nfin=16 $ 16 units
Nl3 b3 x b3 vss nmos_lvt l=20n nfin=8 $ 8 units
Nl2 b2 x b2 vss nmos_lvt l=20n nfin=4 $ 4 units
Nl1 b1 x b1 vss nmos_lvt l=20n nfin=2 $ 2 units
Nl0 b0 x b0 vss nmos_lvt l=20n nfin=1 $ 1 unit
Nip y x vdd vdd pmos_lvt l=20n nfin=2 $ minimum, drives the next cell
Nin y x vss vss nmos_lvt l=20n nfin=2 $ minimum, drives the next cell
Cx x vss {cwire}
.ends pwm_cell

* delay cell with its load fixed at code 33
.subckt pwm_mid a y vdd vss
Ndp x a vdd vdd pmos_lvt l=20n nfin=2 $ as in pwm_cell
Ndn x a vss vss nmos_lvt l=20n nfin=2 $ as in pwm_cell
Non vss x vss vss nmos_lvt l=20n nfin=33 $ bits 5 and 0, puts code 32 at 50 % duty on the pin
Noff vdd x vdd vss nmos_lvt l=20n nfin=30 $ bits 4 to 1, disabled
Nip y x vdd vdd pmos_lvt l=20n nfin=2 $ as in pwm_cell
Nin y x vss vss nmos_lvt l=20n nfin=2 $ as in pwm_cell
Cx x vss {cwire}
.ends pwm_mid

* active-low pulse on a rising edge, three inverter delays wide
.subckt pwm_pulse a pb vdd vss
Ne1p e1 a vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Ne1n e1 a vss vss nmos_lvt l=20n nfin=2 $ minimum
Ne2p e2 e1 vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Ne2n e2 e1 vss vss nmos_lvt l=20n nfin=2 $ minimum
Ne3p e3 e2 vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Ne3n e3 e2 vss vss nmos_lvt l=20n nfin=2 $ minimum
Np1 pb a vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Np2 pb e3 vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Np3 pb a p1 vss nmos_lvt l=20n nfin=4 $ series pair, sharp leading edge
Np4 p1 e3 vss vss nmos_lvt l=20n nfin=4 $ series pair, sharp leading edge
Ce1 e1 vss {cwire}
Ce2 e2 vss {cwire}
Ce3 e3 vss {cwire}
Cp1 p1 vss {cwire}
.ends pwm_pulse
