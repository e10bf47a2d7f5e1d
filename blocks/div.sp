* feedback divider, 8 10 12
.subckt div ck s1 s0 rstb fb vdd vss

* invert reset and s1
Nrstp rst rstb vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum
Nrstn rst rstb vss vss nmos_lvt l=20n nfin=2 $ static control, minimum
Nselp s1b s1 vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum
Nseln s1b s1 vss vss nmos_lvt l=20n nfin=2 $ static control, minimum

* divide the ring clock by two (TSPC)
Nt1p1 t1a half vdd vdd pmos_lvt l=20n nfin=4 $ two in series, must pull up within half a ring period
Nt1p2 tx ck t1a vdd pmos_lvt l=20n nfin=4 $ two in series, must pull up within half a ring period
Nt1n tx half vss vss nmos_lvt l=20n nfin=2 $ single device, minimum
Nt1r tx rst vss vss nmos_lvt l=20n nfin=3 $ outpulls the pmos pair in reset, holds tx low for each ck high
Nt2p ty ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge, half a ring period to finish
Nt2n1 ty tx t2a vss nmos_lvt l=20n nfin=3 $ evaluate stack, sets the toggle speed
Nt2n2 t2a ck vss vss nmos_lvt l=20n nfin=3 $ evaluate stack, sets the toggle speed
Nt3p half ty vdd vdd pmos_lvt l=20n nfin=4 $ drives half and its buffer, matches the nmos stack
Nt3n1 half ck t3a vss nmos_lvt l=20n nfin=3 $ output stack
Nt3n2 t3a ty vss vss nmos_lvt l=20n nfin=3 $ output stack

* buffer the counter clocks
Nhbp hb half vdd vdd pmos_lvt l=20n nfin=2 $ light load on the dynamic node half
Nhbn hb half vss vss nmos_lvt l=20n nfin=2 $ light load on the dynamic node half
Nhpp hp hb vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve clock gates
Nhpn hp hb vss vss nmos_lvt l=20n nfin=3 $ drives twelve clock gates
Nhnp hn hp vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve clock gates
Nhnn hn hp vss vss nmos_lvt l=20n nfin=3 $ drives twelve clock gates

* decode the next state of q0
Nd0n1 d0 q2 d0a vss nmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0n2 d0a s1 vss vss nmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0n3 d0a s0 vss vss nmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0n4 d0 q1 d0b vss nmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0n5 d0b s1b vss vss nmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0n6 d0b q0b vss vss nmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0p1 d0c q2 vdd vdd pmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0p2 d0e s1 vdd vdd pmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0p3 d0c s0 d0e vdd pmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0p4 d0 q1 d0c vdd pmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0p5 d0f s1b d0c vdd pmos_lvt l=20n nfin=2 $ logic at half rate, minimum
Nd0p6 d0 q0b d0f vdd pmos_lvt l=20n nfin=2 $ logic at half rate, minimum

* count on the half-rate clock
Xf0 d0 hp hn rst rstb q0 q0b vdd vss divflop
Xf1 q0 hp hn rst rstb q1 q1b vdd vss divflop
Xf2 q1 hp hn rst rstb q2 q2b vdd vss divflop

* retime fb on the ring clock
Nckp ckb ck vdd vdd pmos_lvt l=20n nfin=2 $ local inverse for the retiming flop
Nckn ckb ck vss vss nmos_lvt l=20n nfin=2 $ local inverse for the retiming flop
Xf3 q0 ck ckb rst rstb fb fbb vdd vss divflop

* add wire loads
Cw1 rst vss {cwire}
Cw2 s1b vss {cwire}
Cw3 t1a vss {cwire}
Cw4 tx vss {cwire}
Cw5 ty vss {cwire}
Cw6 t2a vss {cwire}
Cw7 half vss {cwire}
Cw8 t3a vss {cwire}
Cw9 hb vss {cwire}
Cw10 hp vss {cwire}
Cw11 hn vss {cwire}
Cw12 d0 vss {cwire}
Cw13 d0a vss {cwire}
Cw14 d0b vss {cwire}
Cw15 d0c vss {cwire}
Cw16 d0e vss {cwire}
Cw17 d0f vss {cwire}
Cw18 q0 vss {cwire}
Cw19 q0b vss {cwire}
Cw20 q1 vss {cwire}
Cw21 q1b vss {cwire}
Cw22 q2 vss {cwire}
Cw23 q2b vss {cwire}
Cw24 ckb vss {cwire}
Cw25 fbb vss {cwire}
Cw26 fb vss {cwire}
.ends div

* static flop, rising edge, asynchronous clear
.subckt divflop d cp cn rst rstb q qb vdd vss

* pass d while cp is low
Nmtn d cn m vss nmos_lvt l=20n nfin=2 $ minimum transmission gate
Nmtp d cp m vdd pmos_lvt l=20n nfin=2 $ minimum transmission gate
Nmgp1 mb m vdd vdd pmos_lvt l=20n nfin=2 $ nand with the clear
Nmgp2 mb rstb vdd vdd pmos_lvt l=20n nfin=2 $ nand with the clear
Nmgn1 mb m mga vss nmos_lvt l=20n nfin=2 $ nand with the clear
Nmgn2 mga rstb vss vss nmos_lvt l=20n nfin=2 $ nand with the clear
Nmkp1 mkp mb vdd vdd pmos_lvt l=20n nfin=1 $ clocked keeper, off while the gate is open
Nmkp2 m cn mkp vdd pmos_lvt l=20n nfin=1 $ clocked keeper, off while the gate is open
Nmkn1 m cp mkn vss nmos_lvt l=20n nfin=1 $ clocked keeper, off while the gate is open
Nmkn2 mkn mb vss vss nmos_lvt l=20n nfin=1 $ clocked keeper, off while the gate is open

* pass the master while cp is high
Nstn mb cp qb vss nmos_lvt l=20n nfin=2 $ minimum transmission gate
Nstp mb cn qb vdd pmos_lvt l=20n nfin=2 $ minimum transmission gate
Nsgp1 sga rst vdd vdd pmos_lvt l=20n nfin=4 $ nor with the clear, stacked pair sized for the fb load
Nsgp2 q qb sga vdd pmos_lvt l=20n nfin=4 $ nor with the clear, stacked pair sized for the fb load
Nsgn1 q qb vss vss nmos_lvt l=20n nfin=2 $ nor with the clear
Nsgn2 q rst vss vss nmos_lvt l=20n nfin=2 $ nor with the clear
Nskp1 skp q vdd vdd pmos_lvt l=20n nfin=1 $ clocked keeper, off while the gate is open
Nskp2 qb cp skp vdd pmos_lvt l=20n nfin=1 $ clocked keeper, off while the gate is open
Nskn1 qb cn skn vss nmos_lvt l=20n nfin=1 $ clocked keeper, off while the gate is open
Nskn2 skn q vss vss nmos_lvt l=20n nfin=1 $ clocked keeper, off while the gate is open

* add wire loads
Cw1 m vss {cwire}
Cw2 mb vss {cwire}
Cw3 mga vss {cwire}
Cw4 mkp vss {cwire}
Cw5 mkn vss {cwire}
Cw6 sga vss {cwire}
Cw7 skp vss {cwire}
Cw8 skn vss {cwire}
.ends divflop
