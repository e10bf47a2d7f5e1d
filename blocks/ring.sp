* four-stage pseudo-differential ring
.subckt ring vring b3 b2 b1 b0 outp outn vdd vss

* stage 0, fed crossed from stage 3 to close the loop
Np0up p0 n3 vring vring pmos_lvt l=40n nfin=48 $ pmos at twice the nmos fins for near-equal edges
Np0dn p0 n3 vss vss nmos_lvt l=40n nfin=24 $ sets the top band, 40n for flicker
Np0xup p0 n0 vring vring pmos_lvt l=40n nfin=72 $ 1.5 times the main pmos, no common-mode latch
Np0xdn p0 n0 vss vss nmos_lvt l=40n nfin=36 $ 1.5 times the main nmos, no common-mode latch
Nn0up n0 p3 vring vring pmos_lvt l=40n nfin=48 $ pmos at twice the nmos fins for near-equal edges
Nn0dn n0 p3 vss vss nmos_lvt l=40n nfin=24 $ sets the top band, 40n for flicker
Nn0xup n0 p0 vring vring pmos_lvt l=40n nfin=72 $ 1.5 times the main pmos, no common-mode latch
Nn0xdn n0 p0 vss vss nmos_lvt l=40n nfin=36 $ 1.5 times the main nmos, no common-mode latch

* stage 1
Np1up p1 p0 vring vring pmos_lvt l=40n nfin=48 $ pmos at twice the nmos fins for near-equal edges
Np1dn p1 p0 vss vss nmos_lvt l=40n nfin=24 $ sets the top band, 40n for flicker
Np1xup p1 n1 vring vring pmos_lvt l=40n nfin=72 $ 1.5 times the main pmos, no common-mode latch
Np1xdn p1 n1 vss vss nmos_lvt l=40n nfin=36 $ 1.5 times the main nmos, no common-mode latch
Nn1up n1 n0 vring vring pmos_lvt l=40n nfin=48 $ pmos at twice the nmos fins for near-equal edges
Nn1dn n1 n0 vss vss nmos_lvt l=40n nfin=24 $ sets the top band, 40n for flicker
Nn1xup n1 p1 vring vring pmos_lvt l=40n nfin=72 $ 1.5 times the main pmos, no common-mode latch
Nn1xdn n1 p1 vss vss nmos_lvt l=40n nfin=36 $ 1.5 times the main nmos, no common-mode latch

* stage 2
Np2up p2 p1 vring vring pmos_lvt l=40n nfin=48 $ pmos at twice the nmos fins for near-equal edges
Np2dn p2 p1 vss vss nmos_lvt l=40n nfin=24 $ sets the top band, 40n for flicker
Np2xup p2 n2 vring vring pmos_lvt l=40n nfin=72 $ 1.5 times the main pmos, no common-mode latch
Np2xdn p2 n2 vss vss nmos_lvt l=40n nfin=36 $ 1.5 times the main nmos, no common-mode latch
Nn2up n2 n1 vring vring pmos_lvt l=40n nfin=48 $ pmos at twice the nmos fins for near-equal edges
Nn2dn n2 n1 vss vss nmos_lvt l=40n nfin=24 $ sets the top band, 40n for flicker
Nn2xup n2 p2 vring vring pmos_lvt l=40n nfin=72 $ 1.5 times the main pmos, no common-mode latch
Nn2xdn n2 p2 vss vss nmos_lvt l=40n nfin=36 $ 1.5 times the main nmos, no common-mode latch

* stage 3
Np3up p3 p2 vring vring pmos_lvt l=40n nfin=48 $ pmos at twice the nmos fins for near-equal edges
Np3dn p3 p2 vss vss nmos_lvt l=40n nfin=24 $ sets the top band, 40n for flicker
Np3xup p3 n3 vring vring pmos_lvt l=40n nfin=72 $ 1.5 times the main pmos, no common-mode latch
Np3xdn p3 n3 vss vss nmos_lvt l=40n nfin=36 $ 1.5 times the main nmos, no common-mode latch
Nn3up n3 n2 vring vring pmos_lvt l=40n nfin=48 $ pmos at twice the nmos fins for near-equal edges
Nn3dn n3 n2 vss vss nmos_lvt l=40n nfin=24 $ sets the top band, 40n for flicker
Nn3xup n3 p3 vring vring pmos_lvt l=40n nfin=72 $ 1.5 times the main pmos, no common-mode latch
Nn3xdn n3 p3 vss vss nmos_lvt l=40n nfin=36 $ 1.5 times the main nmos, no common-mode latch

* band capacitors on stage 0
Cband0p0 p0 cap0p0 {1.7f*cfac} $ fast-half steps near 10 % at ss
Nsw0p0 cap0p0 en0 vss vss nmos_lvt l=40n nfin=5 $ 3 fins per fF, RC near 2 ps
Cband1p0 p0 cap1p0 {3.4f*cfac} $ fast-half steps near 10 % at ss
Nsw1p0 cap1p0 en1 vss vss nmos_lvt l=40n nfin=10 $ 3 fins per fF, RC near 2 ps
Cband2p0 p0 cap2p0 {7.0f*cfac} $ fast-half steps near 10 % at ss
Nsw2p0 cap2p0 en2 vss vss nmos_lvt l=40n nfin=21 $ 3 fins per fF, RC near 2 ps
Cband3p0 p0 cap3p0 {15.1f*cfac} $ puts band 0 below 2.4 GHz at the preset at ff
Nsw3p0 cap3p0 en3 vss vss nmos_lvt l=40n nfin=45 $ 3 fins per fF, RC near 2 ps
Cband03p0 p0 cap03p0 {2.1f*cfac} $ adds to bit 0 in the slow half, where each step needs more capacitance
Nsw03p0 cap03p0 en03 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband13p0 p0 cap13p0 {5.2f*cfac} $ adds to bit 1 in the slow half, where each step needs more capacitance
Nsw13p0 cap13p0 en13 vss vss nmos_lvt l=40n nfin=16 $ 3 fins per fF, RC near 2 ps
Cband23p0 p0 cap23p0 {10.7f*cfac} $ adds to bit 2 in the slow half, where each step needs more capacitance
Nsw23p0 cap23p0 en23 vss vss nmos_lvt l=40n nfin=32 $ 3 fins per fF, RC near 2 ps
Cband0n0 n0 cap0n0 {1.7f*cfac} $ fast-half steps near 10 % at ss
Nsw0n0 cap0n0 en0 vss vss nmos_lvt l=40n nfin=5 $ 3 fins per fF, RC near 2 ps
Cband1n0 n0 cap1n0 {3.4f*cfac} $ fast-half steps near 10 % at ss
Nsw1n0 cap1n0 en1 vss vss nmos_lvt l=40n nfin=10 $ 3 fins per fF, RC near 2 ps
Cband2n0 n0 cap2n0 {7.0f*cfac} $ fast-half steps near 10 % at ss
Nsw2n0 cap2n0 en2 vss vss nmos_lvt l=40n nfin=21 $ 3 fins per fF, RC near 2 ps
Cband3n0 n0 cap3n0 {15.1f*cfac} $ puts band 0 below 2.4 GHz at the preset at ff
Nsw3n0 cap3n0 en3 vss vss nmos_lvt l=40n nfin=45 $ 3 fins per fF, RC near 2 ps
Cband03n0 n0 cap03n0 {2.1f*cfac} $ adds to bit 0 in the slow half, where each step needs more capacitance
Nsw03n0 cap03n0 en03 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband13n0 n0 cap13n0 {5.2f*cfac} $ adds to bit 1 in the slow half, where each step needs more capacitance
Nsw13n0 cap13n0 en13 vss vss nmos_lvt l=40n nfin=16 $ 3 fins per fF, RC near 2 ps
Cband23n0 n0 cap23n0 {10.7f*cfac} $ adds to bit 2 in the slow half, where each step needs more capacitance
Nsw23n0 cap23n0 en23 vss vss nmos_lvt l=40n nfin=32 $ 3 fins per fF, RC near 2 ps

* band capacitors on stage 1
Cband0p1 p1 cap0p1 {1.7f*cfac} $ fast-half steps near 10 % at ss
Nsw0p1 cap0p1 en0 vss vss nmos_lvt l=40n nfin=5 $ 3 fins per fF, RC near 2 ps
Cband1p1 p1 cap1p1 {3.4f*cfac} $ fast-half steps near 10 % at ss
Nsw1p1 cap1p1 en1 vss vss nmos_lvt l=40n nfin=10 $ 3 fins per fF, RC near 2 ps
Cband2p1 p1 cap2p1 {7.0f*cfac} $ fast-half steps near 10 % at ss
Nsw2p1 cap2p1 en2 vss vss nmos_lvt l=40n nfin=21 $ 3 fins per fF, RC near 2 ps
Cband3p1 p1 cap3p1 {15.1f*cfac} $ puts band 0 below 2.4 GHz at the preset at ff
Nsw3p1 cap3p1 en3 vss vss nmos_lvt l=40n nfin=45 $ 3 fins per fF, RC near 2 ps
Cband03p1 p1 cap03p1 {2.1f*cfac} $ adds to bit 0 in the slow half, where each step needs more capacitance
Nsw03p1 cap03p1 en03 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband13p1 p1 cap13p1 {5.2f*cfac} $ adds to bit 1 in the slow half, where each step needs more capacitance
Nsw13p1 cap13p1 en13 vss vss nmos_lvt l=40n nfin=16 $ 3 fins per fF, RC near 2 ps
Cband23p1 p1 cap23p1 {10.7f*cfac} $ adds to bit 2 in the slow half, where each step needs more capacitance
Nsw23p1 cap23p1 en23 vss vss nmos_lvt l=40n nfin=32 $ 3 fins per fF, RC near 2 ps
Cband0n1 n1 cap0n1 {1.7f*cfac} $ fast-half steps near 10 % at ss
Nsw0n1 cap0n1 en0 vss vss nmos_lvt l=40n nfin=5 $ 3 fins per fF, RC near 2 ps
Cband1n1 n1 cap1n1 {3.4f*cfac} $ fast-half steps near 10 % at ss
Nsw1n1 cap1n1 en1 vss vss nmos_lvt l=40n nfin=10 $ 3 fins per fF, RC near 2 ps
Cband2n1 n1 cap2n1 {7.0f*cfac} $ fast-half steps near 10 % at ss
Nsw2n1 cap2n1 en2 vss vss nmos_lvt l=40n nfin=21 $ 3 fins per fF, RC near 2 ps
Cband3n1 n1 cap3n1 {15.1f*cfac} $ puts band 0 below 2.4 GHz at the preset at ff
Nsw3n1 cap3n1 en3 vss vss nmos_lvt l=40n nfin=45 $ 3 fins per fF, RC near 2 ps
Cband03n1 n1 cap03n1 {2.1f*cfac} $ adds to bit 0 in the slow half, where each step needs more capacitance
Nsw03n1 cap03n1 en03 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband13n1 n1 cap13n1 {5.2f*cfac} $ adds to bit 1 in the slow half, where each step needs more capacitance
Nsw13n1 cap13n1 en13 vss vss nmos_lvt l=40n nfin=16 $ 3 fins per fF, RC near 2 ps
Cband23n1 n1 cap23n1 {10.7f*cfac} $ adds to bit 2 in the slow half, where each step needs more capacitance
Nsw23n1 cap23n1 en23 vss vss nmos_lvt l=40n nfin=32 $ 3 fins per fF, RC near 2 ps

* band capacitors on stage 2
Cband0p2 p2 cap0p2 {1.7f*cfac} $ fast-half steps near 10 % at ss
Nsw0p2 cap0p2 en0 vss vss nmos_lvt l=40n nfin=5 $ 3 fins per fF, RC near 2 ps
Cband1p2 p2 cap1p2 {3.4f*cfac} $ fast-half steps near 10 % at ss
Nsw1p2 cap1p2 en1 vss vss nmos_lvt l=40n nfin=10 $ 3 fins per fF, RC near 2 ps
Cband2p2 p2 cap2p2 {7.0f*cfac} $ fast-half steps near 10 % at ss
Nsw2p2 cap2p2 en2 vss vss nmos_lvt l=40n nfin=21 $ 3 fins per fF, RC near 2 ps
Cband3p2 p2 cap3p2 {15.1f*cfac} $ puts band 0 below 2.4 GHz at the preset at ff
Nsw3p2 cap3p2 en3 vss vss nmos_lvt l=40n nfin=45 $ 3 fins per fF, RC near 2 ps
Cband03p2 p2 cap03p2 {2.1f*cfac} $ adds to bit 0 in the slow half, where each step needs more capacitance
Nsw03p2 cap03p2 en03 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband13p2 p2 cap13p2 {5.2f*cfac} $ adds to bit 1 in the slow half, where each step needs more capacitance
Nsw13p2 cap13p2 en13 vss vss nmos_lvt l=40n nfin=16 $ 3 fins per fF, RC near 2 ps
Cband23p2 p2 cap23p2 {10.7f*cfac} $ adds to bit 2 in the slow half, where each step needs more capacitance
Nsw23p2 cap23p2 en23 vss vss nmos_lvt l=40n nfin=32 $ 3 fins per fF, RC near 2 ps
Cband0n2 n2 cap0n2 {1.7f*cfac} $ fast-half steps near 10 % at ss
Nsw0n2 cap0n2 en0 vss vss nmos_lvt l=40n nfin=5 $ 3 fins per fF, RC near 2 ps
Cband1n2 n2 cap1n2 {3.4f*cfac} $ fast-half steps near 10 % at ss
Nsw1n2 cap1n2 en1 vss vss nmos_lvt l=40n nfin=10 $ 3 fins per fF, RC near 2 ps
Cband2n2 n2 cap2n2 {7.0f*cfac} $ fast-half steps near 10 % at ss
Nsw2n2 cap2n2 en2 vss vss nmos_lvt l=40n nfin=21 $ 3 fins per fF, RC near 2 ps
Cband3n2 n2 cap3n2 {15.1f*cfac} $ puts band 0 below 2.4 GHz at the preset at ff
Nsw3n2 cap3n2 en3 vss vss nmos_lvt l=40n nfin=45 $ 3 fins per fF, RC near 2 ps
Cband03n2 n2 cap03n2 {2.1f*cfac} $ adds to bit 0 in the slow half, where each step needs more capacitance
Nsw03n2 cap03n2 en03 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband13n2 n2 cap13n2 {5.2f*cfac} $ adds to bit 1 in the slow half, where each step needs more capacitance
Nsw13n2 cap13n2 en13 vss vss nmos_lvt l=40n nfin=16 $ 3 fins per fF, RC near 2 ps
Cband23n2 n2 cap23n2 {10.7f*cfac} $ adds to bit 2 in the slow half, where each step needs more capacitance
Nsw23n2 cap23n2 en23 vss vss nmos_lvt l=40n nfin=32 $ 3 fins per fF, RC near 2 ps

* band capacitors on stage 3
Cband0p3 p3 cap0p3 {1.7f*cfac} $ fast-half steps near 10 % at ss
Nsw0p3 cap0p3 en0 vss vss nmos_lvt l=40n nfin=5 $ 3 fins per fF, RC near 2 ps
Cband1p3 p3 cap1p3 {3.4f*cfac} $ fast-half steps near 10 % at ss
Nsw1p3 cap1p3 en1 vss vss nmos_lvt l=40n nfin=10 $ 3 fins per fF, RC near 2 ps
Cband2p3 p3 cap2p3 {7.0f*cfac} $ fast-half steps near 10 % at ss
Nsw2p3 cap2p3 en2 vss vss nmos_lvt l=40n nfin=21 $ 3 fins per fF, RC near 2 ps
Cband3p3 p3 cap3p3 {15.1f*cfac} $ puts band 0 below 2.4 GHz at the preset at ff
Nsw3p3 cap3p3 en3 vss vss nmos_lvt l=40n nfin=45 $ 3 fins per fF, RC near 2 ps
Cband03p3 p3 cap03p3 {2.1f*cfac} $ adds to bit 0 in the slow half, where each step needs more capacitance
Nsw03p3 cap03p3 en03 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband13p3 p3 cap13p3 {5.2f*cfac} $ adds to bit 1 in the slow half, where each step needs more capacitance
Nsw13p3 cap13p3 en13 vss vss nmos_lvt l=40n nfin=16 $ 3 fins per fF, RC near 2 ps
Cband23p3 p3 cap23p3 {10.7f*cfac} $ adds to bit 2 in the slow half, where each step needs more capacitance
Nsw23p3 cap23p3 en23 vss vss nmos_lvt l=40n nfin=32 $ 3 fins per fF, RC near 2 ps
Cband0n3 n3 cap0n3 {1.7f*cfac} $ fast-half steps near 10 % at ss
Nsw0n3 cap0n3 en0 vss vss nmos_lvt l=40n nfin=5 $ 3 fins per fF, RC near 2 ps
Cband1n3 n3 cap1n3 {3.4f*cfac} $ fast-half steps near 10 % at ss
Nsw1n3 cap1n3 en1 vss vss nmos_lvt l=40n nfin=10 $ 3 fins per fF, RC near 2 ps
Cband2n3 n3 cap2n3 {7.0f*cfac} $ fast-half steps near 10 % at ss
Nsw2n3 cap2n3 en2 vss vss nmos_lvt l=40n nfin=21 $ 3 fins per fF, RC near 2 ps
Cband3n3 n3 cap3n3 {15.1f*cfac} $ puts band 0 below 2.4 GHz at the preset at ff
Nsw3n3 cap3n3 en3 vss vss nmos_lvt l=40n nfin=45 $ 3 fins per fF, RC near 2 ps
Cband03n3 n3 cap03n3 {2.1f*cfac} $ adds to bit 0 in the slow half, where each step needs more capacitance
Nsw03n3 cap03n3 en03 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband13n3 n3 cap13n3 {5.2f*cfac} $ adds to bit 1 in the slow half, where each step needs more capacitance
Nsw13n3 cap13n3 en13 vss vss nmos_lvt l=40n nfin=16 $ 3 fins per fF, RC near 2 ps
Cband23n3 n3 cap23n3 {10.7f*cfac} $ adds to bit 2 in the slow half, where each step needs more capacitance
Nsw23n3 cap23n3 en23 vss vss nmos_lvt l=40n nfin=32 $ 3 fins per fF, RC near 2 ps

* invert the band bits, a low bit adds its capacitors
Nen3up en3 b3 vdd vdd pmos_lvt l=40n nfin=16 $ 360 switch fins settle in about 0.1 ns
Nen3dn en3 b3 vss vss nmos_lvt l=40n nfin=8 $ 360 switch fins settle in about 0.1 ns
Nen2up en2 b2 vdd vdd pmos_lvt l=40n nfin=8 $ 168 switch fins, half of bit 3
Nen2dn en2 b2 vss vss nmos_lvt l=40n nfin=4 $ 168 switch fins, half of bit 3
Nen1up en1 b1 vdd vdd pmos_lvt l=40n nfin=4 $ 80 switch fins, quarter of bit 3
Nen1dn en1 b1 vss vss nmos_lvt l=40n nfin=2 $ 80 switch fins, quarter of bit 3
Nen0up en0 b0 vdd vdd pmos_lvt l=40n nfin=2 $ smallest driver
Nen0dn en0 b0 vss vss nmos_lvt l=40n nfin=1 $ smallest driver

* decode the slow half, high while b3 and the lower bit are both low
Nen23upa en23a b3 vdd vdd pmos_lvt l=40n nfin=12 $ two in series, 256 switch fins in about 0.2 ns
Nen23upb en23 b2 en23a vdd pmos_lvt l=40n nfin=12 $ two in series, 256 switch fins in about 0.2 ns
Nen23dna en23 b3 vss vss nmos_lvt l=40n nfin=4 $ parallel pair, 256 switch fins
Nen23dnb en23 b2 vss vss nmos_lvt l=40n nfin=4 $ parallel pair, 256 switch fins
Nen13upa en13a b3 vdd vdd pmos_lvt l=40n nfin=6 $ two in series, 128 switch fins
Nen13upb en13 b1 en13a vdd pmos_lvt l=40n nfin=6 $ two in series, 128 switch fins
Nen13dna en13 b3 vss vss nmos_lvt l=40n nfin=2 $ parallel pair, 128 switch fins
Nen13dnb en13 b1 vss vss nmos_lvt l=40n nfin=2 $ parallel pair, 128 switch fins
Nen03upa en03a b3 vdd vdd pmos_lvt l=40n nfin=3 $ two in series, 48 switch fins
Nen03upb en03 b0 en03a vdd pmos_lvt l=40n nfin=3 $ two in series, 48 switch fins
Nen03dna en03 b3 vss vss nmos_lvt l=40n nfin=1 $ parallel pair, 48 switch fins
Nen03dnb en03 b0 vss vss nmos_lvt l=40n nfin=1 $ parallel pair, 48 switch fins

* comparator a, high while p3 is high
Ntaila taila vss vdd vdd pmos_lvt l=40n nfin=4 $ always on, up to 40 uA
Nina cmpa n3 taila vdd pmos_lvt l=40n nfin=4 $ pmos pair works down to a 0.25 V input swing
Nrefa mira p3 taila vdd pmos_lvt l=40n nfin=4 $ pmos pair works down to a 0.25 V input swing
Nmira mira mira vss vss nmos_lvt l=40n nfin=2 $ mirror, half the pair
Nouta cmpa mira vss vss nmos_lvt l=40n nfin=2 $ mirror, half the pair
Ninvaup inva cmpa vdd vdd pmos_lvt l=40n nfin=4 $ taper of about 2.5 to the driver
Ninvadn inva cmpa vss vss nmos_lvt l=40n nfin=3 $ taper of about 2.5 to the driver

* comparator b, high while n3 is high
Ntailb tailb vss vdd vdd pmos_lvt l=40n nfin=4 $ always on, up to 40 uA
Ninb cmpb p3 tailb vdd pmos_lvt l=40n nfin=4 $ pmos pair works down to a 0.25 V input swing
Nrefb mirb n3 tailb vdd pmos_lvt l=40n nfin=4 $ pmos pair works down to a 0.25 V input swing
Nmirb mirb mirb vss vss nmos_lvt l=40n nfin=2 $ mirror, half the pair
Noutb cmpb mirb vss vss nmos_lvt l=40n nfin=2 $ mirror, half the pair
Ninvbup invb cmpb vdd vdd pmos_lvt l=40n nfin=4 $ taper of about 2.5 to the driver
Ninvbdn invb cmpb vss vss nmos_lvt l=40n nfin=3 $ taper of about 2.5 to the driver

* keep inva and invb complementary
Nkeepaup inva invb vdd vdd pmos_lvt l=40n nfin=1 $ weak, trims skew between the comparators
Nkeepadn inva invb vss vss nmos_lvt l=40n nfin=1 $ weak, trims skew between the comparators
Nkeepbup invb inva vdd vdd pmos_lvt l=40n nfin=1 $ weak, trims skew between the comparators
Nkeepbdn invb inva vss vss nmos_lvt l=40n nfin=1 $ weak, trims skew between the comparators

* output drivers
Noutpup outp inva vdd vdd pmos_lvt l=40n nfin=10 $ 9 ps edges into 3 fF at tt
Noutpdn outp inva vss vss nmos_lvt l=40n nfin=6 $ 9 ps edges into 3 fF at tt
Noutnup outn invb vdd vdd pmos_lvt l=40n nfin=10 $ 9 ps edges into 3 fF at tt
Noutndn outn invb vss vss nmos_lvt l=40n nfin=6 $ 9 ps edges into 3 fF at tt

* wire load
Cwp0 p0 vss {cwire}
Cwn0 n0 vss {cwire}
Cwp1 p1 vss {cwire}
Cwn1 n1 vss {cwire}
Cwp2 p2 vss {cwire}
Cwn2 n2 vss {cwire}
Cwp3 p3 vss {cwire}
Cwn3 n3 vss {cwire}
Cwcap0p0 cap0p0 vss {cwire}
Cwcap1p0 cap1p0 vss {cwire}
Cwcap2p0 cap2p0 vss {cwire}
Cwcap3p0 cap3p0 vss {cwire}
Cwcap03p0 cap03p0 vss {cwire}
Cwcap13p0 cap13p0 vss {cwire}
Cwcap23p0 cap23p0 vss {cwire}
Cwcap0n0 cap0n0 vss {cwire}
Cwcap1n0 cap1n0 vss {cwire}
Cwcap2n0 cap2n0 vss {cwire}
Cwcap3n0 cap3n0 vss {cwire}
Cwcap03n0 cap03n0 vss {cwire}
Cwcap13n0 cap13n0 vss {cwire}
Cwcap23n0 cap23n0 vss {cwire}
Cwcap0p1 cap0p1 vss {cwire}
Cwcap1p1 cap1p1 vss {cwire}
Cwcap2p1 cap2p1 vss {cwire}
Cwcap3p1 cap3p1 vss {cwire}
Cwcap03p1 cap03p1 vss {cwire}
Cwcap13p1 cap13p1 vss {cwire}
Cwcap23p1 cap23p1 vss {cwire}
Cwcap0n1 cap0n1 vss {cwire}
Cwcap1n1 cap1n1 vss {cwire}
Cwcap2n1 cap2n1 vss {cwire}
Cwcap3n1 cap3n1 vss {cwire}
Cwcap03n1 cap03n1 vss {cwire}
Cwcap13n1 cap13n1 vss {cwire}
Cwcap23n1 cap23n1 vss {cwire}
Cwcap0p2 cap0p2 vss {cwire}
Cwcap1p2 cap1p2 vss {cwire}
Cwcap2p2 cap2p2 vss {cwire}
Cwcap3p2 cap3p2 vss {cwire}
Cwcap03p2 cap03p2 vss {cwire}
Cwcap13p2 cap13p2 vss {cwire}
Cwcap23p2 cap23p2 vss {cwire}
Cwcap0n2 cap0n2 vss {cwire}
Cwcap1n2 cap1n2 vss {cwire}
Cwcap2n2 cap2n2 vss {cwire}
Cwcap3n2 cap3n2 vss {cwire}
Cwcap03n2 cap03n2 vss {cwire}
Cwcap13n2 cap13n2 vss {cwire}
Cwcap23n2 cap23n2 vss {cwire}
Cwcap0p3 cap0p3 vss {cwire}
Cwcap1p3 cap1p3 vss {cwire}
Cwcap2p3 cap2p3 vss {cwire}
Cwcap3p3 cap3p3 vss {cwire}
Cwcap03p3 cap03p3 vss {cwire}
Cwcap13p3 cap13p3 vss {cwire}
Cwcap23p3 cap23p3 vss {cwire}
Cwcap0n3 cap0n3 vss {cwire}
Cwcap1n3 cap1n3 vss {cwire}
Cwcap2n3 cap2n3 vss {cwire}
Cwcap3n3 cap3n3 vss {cwire}
Cwcap03n3 cap03n3 vss {cwire}
Cwcap13n3 cap13n3 vss {cwire}
Cwcap23n3 cap23n3 vss {cwire}
Cwen3 en3 vss {cwire}
Cwen2 en2 vss {cwire}
Cwen1 en1 vss {cwire}
Cwen0 en0 vss {cwire}
Cwen23 en23 vss {cwire}
Cwen23a en23a vss {cwire}
Cwen13 en13 vss {cwire}
Cwen13a en13a vss {cwire}
Cwen03 en03 vss {cwire}
Cwen03a en03a vss {cwire}
Cwtaila taila vss {cwire}
Cwcmpa cmpa vss {cwire}
Cwmira mira vss {cwire}
Cwinva inva vss {cwire}
Cwtailb tailb vss {cwire}
Cwcmpb cmpb vss {cwire}
Cwmirb mirb vss {cwire}
Cwinvb invb vss {cwire}
Cwoutp outp vss {cwire}
Cwoutn outn vss {cwire}
.ends ring
