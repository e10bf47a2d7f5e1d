* pulsewidth modulator
.subckt pwm in m5 m4 m3 m2 m1 m0 out vdd vss

* code retiming
* The first bank follows the code while the input is high and holds it from the input's
* falling edge. Until z1 falls, any bit of the live code that differs from the held one
* discharges ok, so a code caught while its bits were moving is never passed on. The second
* bank copies the first while the input is low, after z1 has fallen and only if ok stayed
* high. Its lines therefore change once a cycle, after every stage has closed, and always
* carry a code that the bus held. A rejected code is taken a cycle later.
Ncbp1 cbo f0 vdd vdd pmos_lvt l=20n nfin=2 $ series pair, twice the nmos
Ncbp2 cb en cbo vdd pmos_lvt l=20n nfin=2 $ opens the first bank only once the second has shut
Ncbn1 cb f0 vss vss nmos_lvt l=20n nfin=3 $ shuts the first bank one gate after the input falls
Ncbn2 cb en vss vss nmos_lvt l=20n nfin=1 $ minimum
Ncbbp cbb cb vdd vdd pmos_lvt l=20n nfin=6 $ drives twelve 1-fin gates and the check
Ncbbn cbb cb vss vss nmos_lvt l=20n nfin=3 $ drives twelve 1-fin gates and the check
Nokp ok cbb vdd vdd pmos_lvt l=20n nfin=2 $ precharges the check while the first bank follows
Nft ok z1 top vss nmos_lvt l=20n nfin=4 $ cuts ok off from the check when z1 falls, which freezes it
Nfb foot cbb vss vss nmos_lvt l=20n nfin=4 $ checks while the first bank holds
Nzbp z1b z1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the rise path
Nzbn z1b z1 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the rise path
Nenp1 enb f0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nenp2 enb z1b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nenp3 enb ok vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nenn1 enb f0 en1 vss nmos_lvt l=20n nfin=2 $ series three
Nenn2 en1 z1b en2 vss nmos_lvt l=20n nfin=2 $ series three
Nenn3 en2 ok vss vss nmos_lvt l=20n nfin=2 $ series three
Nenbp en enb vdd vdd pmos_lvt l=20n nfin=2 $ drives six second-bank gates
Nenbn en enb vss vss nmos_lvt l=20n nfin=1 $ drives six second-bank gates
Nm5p mb5 m5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm5n mb5 m5 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh5n m5 cb h5 vss nmos_lvt l=20n nfin=1 $ minimum
Nh5p m5 cbb h5 vdd pmos_lvt l=20n nfin=1 $ minimum
Nk5p k5 h5 vdd vdd pmos_lvt l=20n nfin=2 $ drives the second bank
Nk5n k5 h5 vss vss nmos_lvt l=20n nfin=2 $ drives the second bank
Nkb5p1 kp5 k5 vdd vdd pmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nkb5p2 h5 cb kp5 vdd pmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb5n2 h5 cbb kn5 vss nmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb5n1 kn5 k5 vss vss nmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nc5a top m5 c5a vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc5b c5a k5 foot vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc5c top mb5 c5c vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nc5d c5c h5 foot vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nq5n k5 en q5 vss nmos_lvt l=20n nfin=2 $ second bank
Nq5p k5 enb q5 vdd pmos_lvt l=20n nfin=2 $ second bank
Nl5p e5 q5 vdd vdd pmos_lvt l=20n nfin=6 $ drives three 64-fin switch gates
Nl5n e5 q5 vss vss nmos_lvt l=20n nfin=6 $ drives three 64-fin switch gates
Nm4p mb4 m4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm4n mb4 m4 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh4n m4 cb h4 vss nmos_lvt l=20n nfin=1 $ minimum
Nh4p m4 cbb h4 vdd pmos_lvt l=20n nfin=1 $ minimum
Nk4p k4 h4 vdd vdd pmos_lvt l=20n nfin=2 $ drives the second bank
Nk4n k4 h4 vss vss nmos_lvt l=20n nfin=2 $ drives the second bank
Nkb4p1 kp4 k4 vdd vdd pmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nkb4p2 h4 cb kp4 vdd pmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb4n2 h4 cbb kn4 vss nmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb4n1 kn4 k4 vss vss nmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nc4a top m4 c4a vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc4b c4a k4 foot vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc4c top mb4 c4c vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nc4d c4c h4 foot vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nq4n k4 en q4 vss nmos_lvt l=20n nfin=2 $ second bank
Nq4p k4 enb q4 vdd pmos_lvt l=20n nfin=2 $ second bank
Nl4p e4 q4 vdd vdd pmos_lvt l=20n nfin=3 $ scaled to the bit
Nl4n e4 q4 vss vss nmos_lvt l=20n nfin=3 $ scaled to the bit
Nm3p mb3 m3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm3n mb3 m3 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh3n m3 cb h3 vss nmos_lvt l=20n nfin=1 $ minimum
Nh3p m3 cbb h3 vdd pmos_lvt l=20n nfin=1 $ minimum
Nk3p k3 h3 vdd vdd pmos_lvt l=20n nfin=1 $ drives the second bank
Nk3n k3 h3 vss vss nmos_lvt l=20n nfin=1 $ drives the second bank
Nkb3p1 kp3 k3 vdd vdd pmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nkb3p2 h3 cb kp3 vdd pmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb3n2 h3 cbb kn3 vss nmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb3n1 kn3 k3 vss vss nmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nc3a top m3 c3a vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc3b c3a k3 foot vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc3c top mb3 c3c vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nc3d c3c h3 foot vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nq3n k3 en q3 vss nmos_lvt l=20n nfin=1 $ second bank
Nq3p k3 enb q3 vdd pmos_lvt l=20n nfin=1 $ second bank
Nl3p e3 q3 vdd vdd pmos_lvt l=20n nfin=2 $ scaled to the bit
Nl3n e3 q3 vss vss nmos_lvt l=20n nfin=2 $ scaled to the bit
Nm2p mb2 m2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm2n mb2 m2 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh2n m2 cb h2 vss nmos_lvt l=20n nfin=1 $ minimum
Nh2p m2 cbb h2 vdd pmos_lvt l=20n nfin=1 $ minimum
Nk2p k2 h2 vdd vdd pmos_lvt l=20n nfin=1 $ drives the second bank
Nk2n k2 h2 vss vss nmos_lvt l=20n nfin=1 $ drives the second bank
Nkb2p1 kp2 k2 vdd vdd pmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nkb2p2 h2 cb kp2 vdd pmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb2n2 h2 cbb kn2 vss nmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb2n1 kn2 k2 vss vss nmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nc2a top m2 c2a vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc2b c2a k2 foot vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc2c top mb2 c2c vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nc2d c2c h2 foot vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nq2n k2 en q2 vss nmos_lvt l=20n nfin=1 $ second bank
Nq2p k2 enb q2 vdd pmos_lvt l=20n nfin=1 $ second bank
Nl2p e2 q2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl2n e2 q2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nm1p mb1 m1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm1n mb1 m1 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh1n m1 cb h1 vss nmos_lvt l=20n nfin=1 $ minimum
Nh1p m1 cbb h1 vdd pmos_lvt l=20n nfin=1 $ minimum
Nk1p k1 h1 vdd vdd pmos_lvt l=20n nfin=1 $ drives the second bank
Nk1n k1 h1 vss vss nmos_lvt l=20n nfin=1 $ drives the second bank
Nkb1p1 kp1 k1 vdd vdd pmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nkb1p2 h1 cb kp1 vdd pmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb1n2 h1 cbb kn1 vss nmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb1n1 kn1 k1 vss vss nmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nc1a top m1 c1a vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc1b c1a k1 foot vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc1c top mb1 c1c vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nc1d c1c h1 foot vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nq1n k1 en q1 vss nmos_lvt l=20n nfin=1 $ second bank
Nq1p k1 enb q1 vdd pmos_lvt l=20n nfin=1 $ second bank
Nl1p e1 q1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl1n e1 q1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nm0p mb0 m0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm0n mb0 m0 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh0n m0 cb h0 vss nmos_lvt l=20n nfin=1 $ minimum
Nh0p m0 cbb h0 vdd pmos_lvt l=20n nfin=1 $ minimum
Nk0p k0 h0 vdd vdd pmos_lvt l=20n nfin=1 $ drives the second bank
Nk0n k0 h0 vss vss nmos_lvt l=20n nfin=1 $ drives the second bank
Nkb0p1 kp0 k0 vdd vdd pmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nkb0p2 h0 cb kp0 vdd pmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb0n2 h0 cbb kn0 vss nmos_lvt l=20n nfin=1 $ off while the bank follows
Nkb0n1 kn0 k0 vss vss nmos_lvt l=20n nfin=1 $ feedback while the bank holds
Nc0a top m0 c0a vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc0b c0a k0 foot vss nmos_lvt l=20n nfin=2 $ live 1 against held 0
Nc0c top mb0 c0c vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nc0d c0c h0 foot vss nmos_lvt l=20n nfin=2 $ live 0 against held 1
Nq0n k0 en q0 vss nmos_lvt l=20n nfin=1 $ second bank
Nq0p k0 enb q0 vdd pmos_lvt l=20n nfin=1 $ second bank
Nl0p e0 q0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl0n e0 q0 vss vss nmos_lvt l=20n nfin=1 $ minimum

* fall path from the input's falling edge
Nf0p f0 in vdd vdd pmos_lvt l=20n nfin=2 $ small load on in
Nf0n f0 in vss vss nmos_lvt l=20n nfin=2 $ small load on in
Nf1p f1 f0 vdd vdd pmos_lvt l=20n nfin=6 $ taper three, also clocks the bias pump
Nf1n f1 f0 vss vss nmos_lvt l=20n nfin=6 $ taper three, also clocks the bias pump
Nf2p f2 f1 vdd vdd pmos_lvt l=20n nfin=16 $ drives the 40 switch fins of the first stage
Nf2n f2 f1 vss vss nmos_lvt l=20n nfin=16 $ drives the 40 switch fins of the first stage
Xf1 f2 y1 e5 e4 e3 e2 e1 e0 vbn vbp vdd vss pwm_stage
Xf2 y1 y2 e5 e4 e3 e2 e1 e0 vbn vbp vdd vss pwm_stage
Xf3 y2 y3 e5 e4 e3 e2 e1 e0 vbn vbp vdd vss pwm_stage

* rise path from the input's rising edge
* It copies the fall path with its load fixed, so that code 32 stays near half a period.
Nr0p r0 in vdd vdd pmos_lvt l=20n nfin=2 $ as f0
Nr0n r0 in vss vss nmos_lvt l=20n nfin=2 $ as f0
Nr1p r1 r0 vdd vdd pmos_lvt l=20n nfin=6 $ as f1
Nr1n r1 r0 vss vss nmos_lvt l=20n nfin=6 $ as f1
Xr1 r1 z1 vbn vbp vdd vss pwm_fixed
Xr2 z1 z2 vbn vbp vdd vss pwm_fixed
Xr3 z2 z3 vbn vbp vdd vss pwm_fixed

* bias pump
* Two capacitors, charged to vdd and emptied into vbn on alternate phases of the input,
* set the stage current to 2*C*(vdd - vbn)*f, so a load step stays a fixed part of the period.
Npc1 p1 f0 vdd vdd pmos_lvt l=20n nfin=8 $ charges p1 while in is high
Npd1n p1 f0 vbn vss nmos_lvt l=20n nfin=8 $ empties p1 while in is low
Npd1p p1 f1 vbn vdd pmos_lvt l=20n nfin=8 $ completes the transfer near vbn
Npc2 p2 f1 vdd vdd pmos_lvt l=20n nfin=8 $ charges p2 while in is low
Npd2n p2 f1 vbn vss nmos_lvt l=20n nfin=8 $ empties p2 while in is high
Npd2p p2 f0 vbn vdd pmos_lvt l=20n nfin=8 $ completes the transfer near vbn
Cp1 p1 vss {20f*cfac}
Cp2 p2 vss {20f*cfac}
Nbn vbn vbn vss vss nmos_lvt l=40n nfin=16 $ mirror input, a third of a stage's nmos
Cbn vbn vss {100f*cfac}
Nbm vbp vbn vss vss nmos_lvt l=40n nfin=16 $ copies the pump current to the pmos side
Nbp vbp vbp vdd vdd pmos_lvt l=40n nfin=32 $ mirror input, a third of a stage's pmos
Cbp vbp vdd {100f*cfac}

* edge pulses
Xset z3 setb vdd vss pwm_pulse
Xreset y3 resetb vdd vss pwm_pulse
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
Cwcb cb vss {cwire}
Cwcbo cbo vss {cwire}
Cwcbb cbb vss {cwire}
Cwok ok vss {cwire}
Cwfoot foot vss {cwire}
Cwtop top vss {cwire}
Cwz1b z1b vss {cwire}
Cwenb enb vss {cwire}
Cwen1 en1 vss {cwire}
Cwen2 en2 vss {cwire}
Cwen en vss {cwire}
Cwmb5 mb5 vss {cwire}
Cwh5 h5 vss {cwire}
Cwk5 k5 vss {cwire}
Cwkp5 kp5 vss {cwire}
Cwkn5 kn5 vss {cwire}
Cwc5a c5a vss {cwire}
Cwc5c c5c vss {cwire}
Cwq5 q5 vss {cwire}
Cwe5 e5 vss {cwire}
Cwmb4 mb4 vss {cwire}
Cwh4 h4 vss {cwire}
Cwk4 k4 vss {cwire}
Cwkp4 kp4 vss {cwire}
Cwkn4 kn4 vss {cwire}
Cwc4a c4a vss {cwire}
Cwc4c c4c vss {cwire}
Cwq4 q4 vss {cwire}
Cwe4 e4 vss {cwire}
Cwmb3 mb3 vss {cwire}
Cwh3 h3 vss {cwire}
Cwk3 k3 vss {cwire}
Cwkp3 kp3 vss {cwire}
Cwkn3 kn3 vss {cwire}
Cwc3a c3a vss {cwire}
Cwc3c c3c vss {cwire}
Cwq3 q3 vss {cwire}
Cwe3 e3 vss {cwire}
Cwmb2 mb2 vss {cwire}
Cwh2 h2 vss {cwire}
Cwk2 k2 vss {cwire}
Cwkp2 kp2 vss {cwire}
Cwkn2 kn2 vss {cwire}
Cwc2a c2a vss {cwire}
Cwc2c c2c vss {cwire}
Cwq2 q2 vss {cwire}
Cwe2 e2 vss {cwire}
Cwmb1 mb1 vss {cwire}
Cwh1 h1 vss {cwire}
Cwk1 k1 vss {cwire}
Cwkp1 kp1 vss {cwire}
Cwkn1 kn1 vss {cwire}
Cwc1a c1a vss {cwire}
Cwc1c c1c vss {cwire}
Cwq1 q1 vss {cwire}
Cwe1 e1 vss {cwire}
Cwmb0 mb0 vss {cwire}
Cwh0 h0 vss {cwire}
Cwk0 k0 vss {cwire}
Cwkp0 kp0 vss {cwire}
Cwkn0 kn0 vss {cwire}
Cwc0a c0a vss {cwire}
Cwc0c c0c vss {cwire}
Cwq0 q0 vss {cwire}
Cwe0 e0 vss {cwire}
Cwf0 f0 vss {cwire}
Cwf1 f1 vss {cwire}
Cwf2 f2 vss {cwire}
Cwy1 y1 vss {cwire}
Cwy2 y2 vss {cwire}
Cwy3 y3 vss {cwire}
Cwr0 r0 vss {cwire}
Cwr1 r1 vss {cwire}
Cwz1 z1 vss {cwire}
Cwz2 z2 vss {cwire}
Cwz3 z3 vss {cwire}
Cwp1 p1 vss {cwire}
Cwp2 p2 vss {cwire}
Cwvbn vbn vss {cwire}
Cwvbp vbp vss {cwire}
Cwsetb setb vss {cwire}
Cwresetb resetb vss {cwire}
Cwreset reset vss {cwire}
Cwoutb outb vss {cwire}
Cwout out vss {cwire}
.ends pwm

* current-starved stage, a rising input pulls x down at the pump's current through the loads
* Each load is a capacitor whose bottom plate a switch ties to vss. The switch gates are
* dynamic nodes, written from the code lines only while x is low, so a load never changes
* during either edge of x.
.subckt pwm_stage a y e5 e4 e3 e2 e1 e0 vbn vbp vdd vss
Nus u vbp vdd vdd pmos_lvt l=40n nfin=96 $ mirror output, restores x as fast as it falls
Nuw x a u vdd pmos_lvt l=20n nfin=24 $ switch, keeps the mirror in saturation
Ndw x a d vss nmos_lvt l=20n nfin=16 $ switch, keeps the mirror in saturation
Nds d vbn vss vss nmos_lvt l=40n nfin=48 $ mirror output, six times the pump's diode
C5 x s5 {8f*cfac}
C4 x s4 {4f*cfac}
C3 x s3 {2f*cfac}
C2 x s2 {1f*cfac}
C1 x s1 {0.5f*cfac}
C0 x s0 {0.25f*cfac}
Ns5 s5 g5 vss vss nmos_lvt l=20n nfin=64 $ 2 fins per 0.25 fF unit, switch time constant under 1 ps
Ns4 s4 g4 vss vss nmos_lvt l=20n nfin=32 $ 2 fins per unit
Ns3 s3 g3 vss vss nmos_lvt l=20n nfin=16 $ 2 fins per unit
Ns2 s2 g2 vss vss nmos_lvt l=20n nfin=8 $ 2 fins per unit
Ns1 s1 g1 vss vss nmos_lvt l=20n nfin=4 $ 2 fins per unit
Ns0 s0 g0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins per unit
Nyp y x vdd vdd pmos_lvt l=20n nfin=8 $ drives the 40 switch fins of the next stage
Nyn y x vss vss nmos_lvt l=20n nfin=8 $ drives the 40 switch fins of the next stage
Nwp w x vdd vdd pmos_lvt l=20n nfin=8 $ against a long nmos, trips near 0.15 V
Nwn w x vss vss nmos_lvt l=60n nfin=2 $ long and weak, so the window opens only once x is nearly low
Nbp wb w vdd vdd pmos_lvt l=20n nfin=1 $ sharpens the slow edge of w
Nbn wb w vss vss nmos_lvt l=20n nfin=1 $ sharpens the slow edge of w
Ncp wt wb vdd vdd pmos_lvt l=20n nfin=2 $ latch clock, closes within a few ps
Ncn wt wb vss vss nmos_lvt l=20n nfin=2 $ latch clock, closes within a few ps
Nt5n e5 wt g5 vss nmos_lvt l=20n nfin=4 $ one sixteenth of the switch, g settles in a few ps
Nt5p e5 wb g5 vdd pmos_lvt l=20n nfin=4 $ one sixteenth of the switch
Nt4n e4 wt g4 vss nmos_lvt l=20n nfin=2 $ one sixteenth of the switch
Nt4p e4 wb g4 vdd pmos_lvt l=20n nfin=2 $ one sixteenth of the switch
Nt3n e3 wt g3 vss nmos_lvt l=20n nfin=1 $ minimum
Nt3p e3 wb g3 vdd pmos_lvt l=20n nfin=1 $ minimum
Nt2n e2 wt g2 vss nmos_lvt l=20n nfin=1 $ minimum
Nt2p e2 wb g2 vdd pmos_lvt l=20n nfin=1 $ minimum
Nt1n e1 wt g1 vss nmos_lvt l=20n nfin=1 $ minimum
Nt1p e1 wb g1 vdd pmos_lvt l=20n nfin=1 $ minimum
Nt0n e0 wt g0 vss nmos_lvt l=20n nfin=1 $ minimum
Nt0p e0 wb g0 vdd pmos_lvt l=20n nfin=1 $ minimum
* A capacitor on each bottom plate makes every disabled load the same fraction of its
* enabled value (0.6 of the plate's own), so the coarse steps match the sums of the fine ones.
Cp5 s5 vss {4.65f*cfac}
Cp4 s4 vss {2.25f*cfac}
Cp3 s3 vss {1.05f*cfac}
Cp2 s2 vss {0.45f*cfac}
Cp1 s1 vss {0.15f*cfac}
Cw0 s0 vss {cwire}
Cw1 s1 vss {cwire}
Cw2 s2 vss {cwire}
Cw3 s3 vss {cwire}
Cw4 s4 vss {cwire}
Cw5 s5 vss {cwire}
Cwx x vss {cwire}
Cwu u vss {cwire}
Cwd d vss {cwire}
Cww w vss {cwire}
Cwwb wb vss {cwire}
Cwwt wt vss {cwire}
Cwg5 g5 vss {cwire}
Cwg4 g4 vss {cwire}
Cwg3 g3 vss {cwire}
Cwg2 g2 vss {cwire}
Cwg1 g1 vss {cwire}
Cwg0 g0 vss {cwire}
.ends pwm_stage

* rise-path stage with its load fixed near code 32
.subckt pwm_fixed a y vbn vbp vdd vss
Nus u vbp vdd vdd pmos_lvt l=40n nfin=96 $ as in pwm_stage
Nuw x a u vdd pmos_lvt l=20n nfin=24 $ as in pwm_stage
Ndw x a d vss nmos_lvt l=20n nfin=16 $ as in pwm_stage
Nds d vbn vss vss nmos_lvt l=40n nfin=48 $ as in pwm_stage
Cl x vss {14f*cfac}
Nyp y x vdd vdd pmos_lvt l=20n nfin=8 $ as in pwm_stage
Nyn y x vss vss nmos_lvt l=20n nfin=8 $ as in pwm_stage
Cwx x vss {cwire}
Cwu u vss {cwire}
Cwd d vss {cwire}
.ends pwm_fixed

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
