* pulsewidth modulator
.subckt pwm in m5 m4 m3 m2 m1 m0 out vdd vss

* code retiming
* The code passes while the input is low and the last stage's x is high, so the lines
* below change only after every stage has closed for the cycle and before any reopens.
* The bank waits two inverters after the last stage's x rises, so that stage has shut its
* own latch before the lines move.
Nyd1p yd1 y3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, delay only
Nyd1n yd1 y3 vss vss nmos_lvt l=20n nfin=1 $ minimum, delay only
Nyd2p yd2 yd1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, delay only
Nyd2n yd2 yd1 vss vss nmos_lvt l=20n nfin=1 $ minimum, delay only
Nop1 om f1 vdd vdd pmos_lvt l=20n nfin=2 $ series pair, twice the nmos
Nop2 cb yd2 om vdd pmos_lvt l=20n nfin=2 $ series pair, twice the nmos
Non1 cb f1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Non2 cb yd2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ncbp cbb cb vdd vdd pmos_lvt l=20n nfin=2 $ drives six 1-fin gates
Ncbn cbb cb vss vss nmos_lvt l=20n nfin=1 $ drives six 1-fin gates
Nm5p mb5 m5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm5n mb5 m5 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh5n mb5 cb h5 vss nmos_lvt l=20n nfin=1 $ minimum
Nh5p mb5 cbb h5 vdd pmos_lvt l=20n nfin=1 $ minimum
Nl5p e5 h5 vdd vdd pmos_lvt l=20n nfin=6 $ drives three 64-fin switch gates
Nl5n e5 h5 vss vss nmos_lvt l=20n nfin=6 $ drives three 64-fin switch gates
Nm4p mb4 m4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm4n mb4 m4 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh4n mb4 cb h4 vss nmos_lvt l=20n nfin=1 $ minimum
Nh4p mb4 cbb h4 vdd pmos_lvt l=20n nfin=1 $ minimum
Nl4p e4 h4 vdd vdd pmos_lvt l=20n nfin=3 $ scaled to the bit
Nl4n e4 h4 vss vss nmos_lvt l=20n nfin=3 $ scaled to the bit
Nm3p mb3 m3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm3n mb3 m3 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh3n mb3 cb h3 vss nmos_lvt l=20n nfin=1 $ minimum
Nh3p mb3 cbb h3 vdd pmos_lvt l=20n nfin=1 $ minimum
Nl3p e3 h3 vdd vdd pmos_lvt l=20n nfin=2 $ scaled to the bit
Nl3n e3 h3 vss vss nmos_lvt l=20n nfin=2 $ scaled to the bit
Nm2p mb2 m2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm2n mb2 m2 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh2n mb2 cb h2 vss nmos_lvt l=20n nfin=1 $ minimum
Nh2p mb2 cbb h2 vdd pmos_lvt l=20n nfin=1 $ minimum
Nl2p e2 h2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl2n e2 h2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nm1p mb1 m1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm1n mb1 m1 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh1n mb1 cb h1 vss nmos_lvt l=20n nfin=1 $ minimum
Nh1p mb1 cbb h1 vdd pmos_lvt l=20n nfin=1 $ minimum
Nl1p e1 h1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl1n e1 h1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nm0p mb0 m0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the logic
Nm0n mb0 m0 vss vss nmos_lvt l=20n nfin=1 $ minimum load on the logic
Nh0n mb0 cb h0 vss nmos_lvt l=20n nfin=1 $ minimum
Nh0p mb0 cbb h0 vdd pmos_lvt l=20n nfin=1 $ minimum
Nl0p e0 h0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nl0n e0 h0 vss vss nmos_lvt l=20n nfin=1 $ minimum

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
Cwom om vss {cwire}
Cwyd1 yd1 vss {cwire}
Cwyd2 yd2 vss {cwire}
Cwcb cb vss {cwire}
Cwcbb cbb vss {cwire}
Cwmb5 mb5 vss {cwire}
Cwh5 h5 vss {cwire}
Cwe5 e5 vss {cwire}
Cwmb4 mb4 vss {cwire}
Cwh4 h4 vss {cwire}
Cwe4 e4 vss {cwire}
Cwmb3 mb3 vss {cwire}
Cwh3 h3 vss {cwire}
Cwe3 e3 vss {cwire}
Cwmb2 mb2 vss {cwire}
Cwh2 h2 vss {cwire}
Cwe2 e2 vss {cwire}
Cwmb1 mb1 vss {cwire}
Cwh1 h1 vss {cwire}
Cwe1 e1 vss {cwire}
Cwmb0 mb0 vss {cwire}
Cwh0 h0 vss {cwire}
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
