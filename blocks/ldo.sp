* ring supply regulator
.subckt ldo vctrl en vring vdd vss

* invert enable
Nenp enb en vdd vdd pmos_lvt l=40n nfin=4 $ static control
Nenn enb en vss vss nmos_lvt l=40n nfin=4 $ static control

* bias the core in weak inversion
Nb1 nb nb vss vss nmos_lvt l=100n nfin=24 $ 45 uA at 1.9 uA/fin
Nb2 pb nb rs vss nmos_lvt l=100n nfin=96 $ K = 4 against Nb1, about 70 mV across Rb
Rb rs vss {1.53k*rfac} $ 45 uA charges the filter capacitors within the bypass window; rises with temperature so gm stays put
Nb3 pb pb vdd vdd pmos_lvt l=100n nfin=96 $ 0.47 uA/fin, the tail's density
Nb4 nb pb vdd vdd pmos_lvt l=100n nfin=96 $ 1:1 with Nb3

* start the core, and hold it off while disabled
Nb5 nb enb vss vss nmos_lvt l=40n nfin=2 $ static control
Nb6 pb en vdd vdd pmos_lvt l=40n nfin=2 $ static control
Nb7 su enb vdd vdd pmos_lvt l=500n nfin=1 $ weak pull-up, a few uA, loses to Nb8 once the core runs
Nb8 su nb vss vss nmos_lvt l=100n nfin=4 $ sinks up to 7 uA when the core runs
Nb9 pb su vss vss nmos_lvt l=100n nfin=8 $ kick into the pmos diode and the tail filter behind the bypass
Nb10 su enb vss vss nmos_lvt l=40n nfin=1 $ no kick while disabled

* filter the bias lines
Rf nb nbf {800k*rfac} $ 50 kHz, so that low passives still keep the corner below 80 kHz
Cf nbf vss {4p*cfac} $ keeps the core's noise off the second stage from 1 MHz up
Rt pb pbf {800k*rfac} $ 50 kHz, so that low passives still keep the corner below 80 kHz
Ct pbf vdd {4p*cfac} $ keeps the core's noise off the tail

* bypass the filters for about 100 ns after enable, since 3.2 us is too slow for start-up
Rdl en dl {750k*rfac}
Cdl dl vss {0.2p*cfac}
Ndi1 dlb dl vdd vdd pmos_lvt l=40n nfin=2 $ static control
Ndi2 dlb dl vss vss nmos_lvt l=40n nfin=1 $ static control
Nfs1 fastb en vdd vdd pmos_lvt l=40n nfin=2 $ static control
Nfs2 fastb dlb vdd vdd pmos_lvt l=40n nfin=2 $ static control
Nfs3 fastb en fs1 vss nmos_lvt l=40n nfin=2 $ static control
Nfs4 fs1 dlb vss vss nmos_lvt l=40n nfin=2 $ static control
Nfb1 fast fastb vdd vdd pmos_lvt l=40n nfin=2 $ static control
Nfb2 fast fastb vss vss nmos_lvt l=40n nfin=1 $ static control
Nbyn nb fast nbf vss nmos_lvt l=40n nfin=8 $ a few kOhm against Cf, off and silent after the window
Nbyp pb fastb pbf vdd pmos_lvt l=40n nfin=8 $ a few kOhm against Ct, off and silent after the window

* set the crossover of the current switch
Rr1 vdd vref {96k*rfac}
Rr2 vref vss {104k*rfac}
Cr vref vss {2p*cfac} $ noise on vref moves the split between the pairs, so it is filtered below 1 MHz

* clamp the swing of x below two pmos diodes from vdd
Nd1 a1 a1 vdd vdd pmos_lvt l=40n nfin=10 $ 2 uA, weak inversion, tracks the pmos threshold
Nd2 vcl vcl a1 vdd pmos_lvt l=40n nfin=10 $ 2 uA, weak inversion, tracks the pmos threshold
Nd3 vcl nbf vss vss nmos_lvt l=100n nfin=1 $ 2 uA from the filtered line, since its noise reaches x through Ncl
Nd4 vcl enb vss vss nmos_lvt l=40n nfin=1 $ starts the clamp from 0 V
Ccl vcl vss {2p*cfac} $ slow rise of vcl after enable holds x down and paces the start-up
Ncl vss vcl x vdd pmos_lvt l=40n nfin=400 $ leaks about 4 uA at the normal x, takes the tail about 0.15 V higher

* sense vctrl and vring with a pmos pair into an nmos mirror
Ntp sp pbf vdd vdd pmos_lvt l=100n nfin=1280 $ 0.6 mA, 13.3 x Nb3, sets the input noise near 3 nV/rtHz
Np1 dn vctrl sp vdd pmos_lvt l=60n nfin=533 $ 0.56 uA/fin, weak inversion for gm per current; denser loses more gm than headroom gains
Np2 x fb sp vdd pmos_lvt l=60n nfin=533 $ matches Np1
Nm1 dn dn vss vss nmos_lvt l=100n nfin=120 $ long, keeps dn 0.1 V below sp at vctrl 0.25 V
Nm2 x dn vss vss nmos_lvt l=100n nfin=120 $ matches Nm1

* hand the tail to the nmos pair above vref
Nsw sw vref sp vdd pmos_lvt l=40n nfin=1600 $ wide, keeps the tail out of triode at high vctrl
Ns1 sw sw vss vss nmos_lvt l=40n nfin=1066 $ weak inversion
Ntn sn sw vss vss nmos_lvt l=40n nfin=1066 $ 1:1 with Ns1, saturated from about 0.1 V
Ntk sn nb vss vss nmos_lvt l=100n nfin=1 $ 2 uA keeps sn defined while the switch is off

* sense vctrl and vring with an nmos pair into a pmos mirror
Nn1 dp vctrl sn vss nmos_lvt l=60n nfin=533 $ 0.56 uA/fin, weak inversion for gm per current
Nn2 x fb sn vss nmos_lvt l=60n nfin=533 $ matches Nn1
Nq1 dp dp vdd vdd pmos_lvt l=60n nfin=533 $ Vsg near 0.2 V at ss leaves Nn1 saturated at the top of the window
Nq2 x dp vdd vdd pmos_lvt l=60n nfin=533 $ matches Nq1

* take the feedback through the sense line, which the testbench opens
Rs vring fb {2*rfac}

* drive the pass gate
Ng1 g x vdd vdd pmos_lvt l=60n nfin=300 $ 0.3 mA at Nq1's density, so x sits near dp
Ng2 g nbf vss vss nmos_lvt l=100n nfin=150 $ 0.3 mA, keeps the pass gate pole and the stage's noise low
Rz x xz {500*rfac} $ zero near the crossover; 250 ohm loses 30 degrees, 1 kOhm moves the ff crossover past the output pole
Cc xz g {1.2p*cfac} $ sets the crossover

* hold the pass gate off until the filtered bias is up
Nr1 rdyb nbf vss vss nmos_lvt l=100n nfin=1 $ 1.9 uA when settled
Nr2 rdyb pb vdd vdd pmos_lvt l=100n nfin=1 $ 0.5 uA reference, trips at a quarter of the final current
Nr6 rdyb en vdd vdd pmos_lvt l=40n nfin=1 $ defined while disabled
Nr3 rdy rdyb vdd vdd pmos_lvt l=40n nfin=1 $ static control
Nr4 rdy rdyb vss vss nmos_lvt l=40n nfin=1 $ static control
Nr5 g rdy vdd vdd pmos_lvt l=40n nfin=16 $ holds g near vdd against Ng2 while rdy is low

* pass current into vring
Npass vring g vdd vdd pmos_lvt l=40n nfin=240 $ 0.65 mA at ss within 0.15 V of vdd; 360 fins raise the light-load gain and cost 24 degrees at ff
Ngoff g en vdd vdd pmos_lvt l=40n nfin=16 $ pass off while disabled
Nvoff vring enb vss vss nmos_lvt l=40n nfin=8 $ discharges vring while disabled
Cd vring vss {0.5p*cfac} $ more lowers the phase margin at light load

* bleed 0.1 mA, a diode to the loop above 8 MHz and a fixed current at DC
Nbs nbl pbf vdd vdd pmos_lvt l=100n nfin=10 $ 4.7 uA from the filtered tail line
Nbr nbl nbl vss vss nmos_lvt l=100n nfin=4 $ 1.2 uA/fin reference
Rbl nbl gbl {20k*rfac} $ sets the gate's DC level; its noise below 8 MHz is held down by the loop gain
Cbl vring gbl {1p*cfac} $ gate follows vring above 8 MHz, well below the crossover
Nbl vring gbl vss vss nmos_lvt l=100n nfin=80 $ 20 x Nbr, 0.1 mA and about 1.5 to 4 mS, which keeps the output pole above the crossover when the ring draws only microamperes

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
Cw23 dl vss {cwire}
Cw24 dlb vss {cwire}
Cw25 fastb vss {cwire}
Cw26 fs1 vss {cwire}
Cw27 fast vss {cwire}
Cw28 nbl vss {cwire}
Cw29 gbl vss {cwire}

.ends ldo
