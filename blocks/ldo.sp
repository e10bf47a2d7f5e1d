* ring supply regulator
.subckt ldo vctrl en vring vdd vss

* invert enable
Nenp enb en vdd vdd pmos_lvt l=20n nfin=4 $ static control
Nenn enb en vss vss nmos_lvt l=20n nfin=4 $ static control

* bias the core in weak inversion
Nb1 nb nb vss vss nmos_lvt l=100n nfin=8 $ 15 uA at 1.9 uA/fin
Nb2 pb nb rs vss nmos_lvt l=100n nfin=32 $ K = 4 against Nb1, about 70 mV across Rb
Rb rs vss {4.6k*rfac} $ sets 15 uA, rising with temperature so gm stays put
Nb3 pb pb vdd vdd pmos_lvt l=100n nfin=32 $ 0.5 uA/fin, the tail's density
Nb4 nb pb vdd vdd pmos_lvt l=100n nfin=32 $ 1:1 with Nb3

* start the core, and hold it off while disabled
Nb5 nb enb vss vss nmos_lvt l=20n nfin=2 $ static control
Nb6 pb en vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nb7 su enb vdd vdd pmos_lvt l=500n nfin=1 $ weak pull-up, a few uA, loses to Nb8 once the core runs
Nb8 su nb vss vss nmos_lvt l=100n nfin=4 $ sinks up to 7 uA when the core runs
Nb9 pb su vss vss nmos_lvt l=100n nfin=1 $ kick into the pmos diode
Nb10 su enb vss vss nmos_lvt l=20n nfin=1 $ no kick while disabled

* filter the bias lines
Rf nb nbf {10k*rfac}
Cf nbf vss {2p*cfac} $ 20 ns, keeps the core's noise off the pass gate
Rt pb pbf {10k*rfac}
Ct pbf vdd {1p*cfac}

* set the crossover of the current switch
Rr1 vdd vref {96k*rfac}
Rr2 vref vss {104k*rfac}
Cr vref vss {0.2p*cfac}

* clamp the swing of x below two pmos diodes from vdd
Nd1 a1 a1 vdd vdd pmos_lvt l=40n nfin=10 $ 2 uA, weak inversion, tracks the pmos threshold
Nd2 vcl vcl a1 vdd pmos_lvt l=40n nfin=10 $ 2 uA, weak inversion, tracks the pmos threshold
Nd3 vcl nb vss vss nmos_lvt l=100n nfin=1 $ 2 uA from the core
Nd4 vcl enb vss vss nmos_lvt l=20n nfin=1 $ starts the clamp from 0 V
Ccl vcl vss {2p*cfac} $ slow rise of vcl after enable holds x down and paces the start-up
Ncl vss vcl x vdd pmos_lvt l=40n nfin=400 $ leaks about 4 uA at the normal x, takes the tail about 0.15 V higher

* sense vctrl and vring with a pmos pair into an nmos mirror
Ntp sp pbf vdd vdd pmos_lvt l=100n nfin=480 $ about 0.2 mA, 15 x Nb3
Np1 dn vctrl sp vdd pmos_lvt l=60n nfin=180 $ 0.5 uA/fin, weak inversion for gm and headroom
Np2 x fb sp vdd pmos_lvt l=60n nfin=180 $ matches Np1
Nm1 dn dn vss vss nmos_lvt l=100n nfin=40 $ long, keeps dn 0.1 V below sp at vctrl 0.25 V
Nm2 x dn vss vss nmos_lvt l=100n nfin=40 $ matches Nm1

* hand the tail to the nmos pair above vref
Nsw sw vref sp vdd pmos_lvt l=40n nfin=540 $ wide, keeps the tail out of triode at high vctrl
Ns1 sw sw vss vss nmos_lvt l=40n nfin=360 $ weak inversion
Ntn sn sw vss vss nmos_lvt l=40n nfin=360 $ 1:1 with Ns1, saturated from about 0.1 V
Ntk sn nb vss vss nmos_lvt l=100n nfin=1 $ 2 uA keeps sn defined while the switch is off

* sense vctrl and vring with an nmos pair into a pmos mirror
Nn1 dp vctrl sn vss nmos_lvt l=60n nfin=180 $ 0.5 uA/fin, weak inversion for gm and headroom
Nn2 x fb sn vss nmos_lvt l=60n nfin=180 $ matches Nn1
Nq1 dp dp vdd vdd pmos_lvt l=60n nfin=180 $ Vsg near 0.2 V at ss leaves Nn1 saturated at the top of the window
Nq2 x dp vdd vdd pmos_lvt l=60n nfin=180 $ matches Nq1

* take the feedback through the sense line, which the testbench opens
Rs vring fb {2*rfac}

* drive the pass gate
Ng1 g x vdd vdd pmos_lvt l=60n nfin=200 $ same density as Nq1, so x sits near dp
Ng2 g nbf vss vss nmos_lvt l=100n nfin=100 $ 0.2 mA, sets the pass gate pole
Rz x xz {500*rfac} $ zero above the crossover
Cc xz g {0.9p*cfac} $ sets the crossover

* hold the pass gate off until the filtered bias is up
Nr1 rdyb nbf vss vss nmos_lvt l=100n nfin=1 $ 1.9 uA when settled
Nr2 rdyb pb vdd vdd pmos_lvt l=100n nfin=1 $ 0.5 uA reference, trips at a quarter of the final current
Nr6 rdyb en vdd vdd pmos_lvt l=20n nfin=1 $ defined while disabled
Nr3 rdy rdyb vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nr4 rdy rdyb vss vss nmos_lvt l=20n nfin=1 $ static control
Nr5 g rdy vdd vdd pmos_lvt l=20n nfin=8 $ holds g near vdd against Ng2 while rdy is low

* pass current into vring
Npass vring g vdd vdd pmos_lvt l=40n nfin=1000 $ 6 mA at ss within 0.13 V of vdd, larger raises the pass gain at light load
Ngoff g en vdd vdd pmos_lvt l=20n nfin=8 $ pass off while disabled
Nvoff vring enb vss vss nmos_lvt l=20n nfin=8 $ discharges vring while disabled
Cd vring vss {0.5p*cfac} $ more lowers the phase margin at light load

* load every net with its wire
Cw1 enb vss {cwire}
Cw2 nb vss {cwire}
Cw3 pb vss {cwire}
Cw4 rs vss {cwire}
Cw5 su vss {cwire}
Cw6 nbf vss {cwire}
Cw7 pbf vss {cwire}
Cw8 vref vss {cwire}
Cw9 a1 vss {cwire}
Cw10 vcl vss {cwire}
Cw11 sp vss {cwire}
Cw12 dn vss {cwire}
Cw13 x vss {cwire}
Cw14 sw vss {cwire}
Cw15 sn vss {cwire}
Cw16 dp vss {cwire}
Cw17 fb vss {cwire}
Cw18 xz vss {cwire}
Cw19 g vss {cwire}
Cw20 rdyb vss {cwire}
Cw21 rdy vss {cwire}
Cw22 vring vss {cwire}

.ends ldo
