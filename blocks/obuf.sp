* clock output buffer
.subckt obuf in out vdd vss

* tapered inverters
N1p a1 in vdd vdd pmos_lvt l=20n nfin=2 $ small input load on the latch
N1n a1 in vss vss nmos_lvt l=20n nfin=1 $ half the pmos, near-equal edges
N2p a2 a1 vdd vdd pmos_lvt l=20n nfin=6 $ taper about three
N2n a2 a1 vss vss nmos_lvt l=20n nfin=3 $ taper about three
N3p a3 a2 vdd vdd pmos_lvt l=20n nfin=16 $ taper about three
N3n a3 a2 vss vss nmos_lvt l=20n nfin=8 $ taper about three
N4p out a3 vdd vdd pmos_lvt l=20n nfin=40 $ about 10 ps edges into the pin load
N4n out a3 vss vss nmos_lvt l=20n nfin=20 $ about 10 ps edges into the pin load

* wire load
Ca1 a1 vss {cwire}
Ca2 a2 vss {cwire}
Ca3 a3 vss {cwire}
Cout out vss {cwire}
.ends obuf
