* Pulsewidth converter

* Gated delay cell: d = x AND prev, cleared at once when x falls
.subckt pwc_cell x prev d vdd vss
Npx n x vdd vdd pmos_lvt l=20n nfin=1 $ clears the cell when x falls, light load on x
Npp n prev vdd vdd pmos_lvt l=20n nfin=1 $ holds n high ahead of the edge
Nnp n prev m vss nmos_lvt l=20n nfin=3 $ propagating edge, with Nip sets the cell delay
Nnx m x vss vss nmos_lvt l=20n nfin=3 $ gate of the chain, as wide as Nnp
Nip d n vdd vdd pmos_lvt l=20n nfin=4 $ propagating edge, 4.9 ps at ff and 8.4 ps at ss
Nin d n vss vss nmos_lvt l=20n nfin=1 $ clears d only, light load on n
Cn n vss {cwire}
Cm m vss {cwire}
Cd d vss {cwire}
.ends pwc_cell

* Capture flop: set while d is high, held until clrb pulses low
.subckt pwc_flop d clrb q vdd vss
Nset qb d vss vss nmos_lvt l=20n nfin=2 $ twice the keeper pmos, so a set always wins
Nclr qb clrb vdd vdd pmos_lvt l=20n nfin=2 $ twice the keeper nmos, so a clear always wins
Nqp q qb vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic, minimum
Nqn q qb vss vss nmos_lvt l=20n nfin=1 $ output to the logic, minimum
Nkp qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nkn qb q vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Cqb qb vss {cwire}
Cq q vss {cwire}
.ends pwc_flop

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

* Clear buffers: clrb0 gates x early, clrb clears the flops
Nc4p clrb0 clr vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the x gate and the next buffer
Nc4n clrb0 clr vss vss nmos_lvt l=20n nfin=2 $ fans out to the x gate and the next buffer
Nc5p clr1 clrb0 vdd vdd pmos_lvt l=20n nfin=4 $ taper, fan-out four
Nc5n clr1 clrb0 vss vss nmos_lvt l=20n nfin=4 $ taper, fan-out four
Nc6p clrb clr1 vdd vdd pmos_lvt l=20n nfin=8 $ drives 48 clear devices
Nc6n clrb clr1 vss vss nmos_lvt l=20n nfin=8 $ drives 48 clear devices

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

* x driver into 48 cells
Nb1p xb1 xg vdd vdd pmos_lvt l=20n nfin=3 $ taper, fan-out three
Nb1n xb1 xg vss vss nmos_lvt l=20n nfin=3 $ taper, fan-out three
Nb2p xb2 xb1 vdd vdd pmos_lvt l=20n nfin=10 $ taper, fan-out three
Nb2n xb2 xb1 vss vss nmos_lvt l=20n nfin=10 $ taper, fan-out three
Nb3p x xb2 vdd vdd pmos_lvt l=20n nfin=32 $ drives 200 fins of cell gates
Nb3n x xb2 vss vss nmos_lvt l=20n nfin=32 $ drives 200 fins of cell gates

* Chain
Xc0 x x d0 vdd vss pwc_cell
Xc1 x d0 d1 vdd vss pwc_cell
Xc2 x d1 d2 vdd vss pwc_cell
Xc3 x d2 d3 vdd vss pwc_cell
Xc4 x d3 d4 vdd vss pwc_cell
Xc5 x d4 d5 vdd vss pwc_cell
Xc6 x d5 d6 vdd vss pwc_cell
Xc7 x d6 d7 vdd vss pwc_cell
Xc8 x d7 d8 vdd vss pwc_cell
Xc9 x d8 d9 vdd vss pwc_cell
Xc10 x d9 d10 vdd vss pwc_cell
Xc11 x d10 d11 vdd vss pwc_cell
Xc12 x d11 d12 vdd vss pwc_cell
Xc13 x d12 d13 vdd vss pwc_cell
Xc14 x d13 d14 vdd vss pwc_cell
Xc15 x d14 d15 vdd vss pwc_cell
Xc16 x d15 d16 vdd vss pwc_cell
Xc17 x d16 d17 vdd vss pwc_cell
Xc18 x d17 d18 vdd vss pwc_cell
Xc19 x d18 d19 vdd vss pwc_cell
Xc20 x d19 d20 vdd vss pwc_cell
Xc21 x d20 d21 vdd vss pwc_cell
Xc22 x d21 d22 vdd vss pwc_cell
Xc23 x d22 d23 vdd vss pwc_cell
Xc24 x d23 d24 vdd vss pwc_cell
Xc25 x d24 d25 vdd vss pwc_cell
Xc26 x d25 d26 vdd vss pwc_cell
Xc27 x d26 d27 vdd vss pwc_cell
Xc28 x d27 d28 vdd vss pwc_cell
Xc29 x d28 d29 vdd vss pwc_cell
Xc30 x d29 d30 vdd vss pwc_cell
Xc31 x d30 d31 vdd vss pwc_cell
Xc32 x d31 d32 vdd vss pwc_cell
Xc33 x d32 d33 vdd vss pwc_cell
Xc34 x d33 d34 vdd vss pwc_cell
Xc35 x d34 d35 vdd vss pwc_cell
Xc36 x d35 d36 vdd vss pwc_cell
Xc37 x d36 d37 vdd vss pwc_cell
Xc38 x d37 d38 vdd vss pwc_cell
Xc39 x d38 d39 vdd vss pwc_cell
Xc40 x d39 d40 vdd vss pwc_cell
Xc41 x d40 d41 vdd vss pwc_cell
Xc42 x d41 d42 vdd vss pwc_cell
Xc43 x d42 d43 vdd vss pwc_cell
Xc44 x d43 d44 vdd vss pwc_cell
Xc45 x d44 d45 vdd vss pwc_cell
Xc46 x d45 d46 vdd vss pwc_cell
Xc47 x d46 d47 vdd vss pwc_cell

* Capture flops
Xf0 d0 clrb q0 vdd vss pwc_flop
Xf1 d1 clrb q1 vdd vss pwc_flop
Xf2 d2 clrb q2 vdd vss pwc_flop
Xf3 d3 clrb q3 vdd vss pwc_flop
Xf4 d4 clrb q4 vdd vss pwc_flop
Xf5 d5 clrb q5 vdd vss pwc_flop
Xf6 d6 clrb q6 vdd vss pwc_flop
Xf7 d7 clrb q7 vdd vss pwc_flop
Xf8 d8 clrb q8 vdd vss pwc_flop
Xf9 d9 clrb q9 vdd vss pwc_flop
Xf10 d10 clrb q10 vdd vss pwc_flop
Xf11 d11 clrb q11 vdd vss pwc_flop
Xf12 d12 clrb q12 vdd vss pwc_flop
Xf13 d13 clrb q13 vdd vss pwc_flop
Xf14 d14 clrb q14 vdd vss pwc_flop
Xf15 d15 clrb q15 vdd vss pwc_flop
Xf16 d16 clrb q16 vdd vss pwc_flop
Xf17 d17 clrb q17 vdd vss pwc_flop
Xf18 d18 clrb q18 vdd vss pwc_flop
Xf19 d19 clrb q19 vdd vss pwc_flop
Xf20 d20 clrb q20 vdd vss pwc_flop
Xf21 d21 clrb q21 vdd vss pwc_flop
Xf22 d22 clrb q22 vdd vss pwc_flop
Xf23 d23 clrb q23 vdd vss pwc_flop
Xf24 d24 clrb q24 vdd vss pwc_flop
Xf25 d25 clrb q25 vdd vss pwc_flop
Xf26 d26 clrb q26 vdd vss pwc_flop
Xf27 d27 clrb q27 vdd vss pwc_flop
Xf28 d28 clrb q28 vdd vss pwc_flop
Xf29 d29 clrb q29 vdd vss pwc_flop
Xf30 d30 clrb q30 vdd vss pwc_flop
Xf31 d31 clrb q31 vdd vss pwc_flop
Xf32 d32 clrb q32 vdd vss pwc_flop
Xf33 d33 clrb q33 vdd vss pwc_flop
Xf34 d34 clrb q34 vdd vss pwc_flop
Xf35 d35 clrb q35 vdd vss pwc_flop
Xf36 d36 clrb q36 vdd vss pwc_flop
Xf37 d37 clrb q37 vdd vss pwc_flop
Xf38 d38 clrb q38 vdd vss pwc_flop
Xf39 d39 clrb q39 vdd vss pwc_flop
Xf40 d40 clrb q40 vdd vss pwc_flop
Xf41 d41 clrb q41 vdd vss pwc_flop
Xf42 d42 clrb q42 vdd vss pwc_flop
Xf43 d43 clrb q43 vdd vss pwc_flop
Xf44 d44 clrb q44 vdd vss pwc_flop
Xf45 d45 clrb q45 vdd vss pwc_flop
Xf46 d46 clrb q46 vdd vss pwc_flop
Xf47 d47 clrb q47 vdd vss pwc_flop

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
Cwxb1 xb1 vss {cwire}
Cwxb2 xb2 vss {cwire}
Cwx x vss {cwire}
.ends pwc
