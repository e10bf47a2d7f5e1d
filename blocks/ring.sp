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
Cband0p0 p0 cap0p0 {2f*cfac}
Nsw0p0 cap0p0 en0 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband1p0 p0 cap1p0 {4f*cfac}
Nsw1p0 cap1p0 en1 vss vss nmos_lvt l=40n nfin=12 $ 3 fins per fF, RC near 2 ps
Cband2p0 p0 cap2p0 {8f*cfac}
Nsw2p0 cap2p0 en2 vss vss nmos_lvt l=40n nfin=24 $ 3 fins per fF, RC near 2 ps
Cband3p0 p0 cap3p0 {16f*cfac}
Nsw3p0 cap3p0 en3 vss vss nmos_lvt l=40n nfin=48 $ 3 fins per fF, RC near 2 ps
Cband0n0 n0 cap0n0 {2f*cfac}
Nsw0n0 cap0n0 en0 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband1n0 n0 cap1n0 {4f*cfac}
Nsw1n0 cap1n0 en1 vss vss nmos_lvt l=40n nfin=12 $ 3 fins per fF, RC near 2 ps
Cband2n0 n0 cap2n0 {8f*cfac}
Nsw2n0 cap2n0 en2 vss vss nmos_lvt l=40n nfin=24 $ 3 fins per fF, RC near 2 ps
Cband3n0 n0 cap3n0 {16f*cfac}
Nsw3n0 cap3n0 en3 vss vss nmos_lvt l=40n nfin=48 $ 3 fins per fF, RC near 2 ps

* band capacitors on stage 1
Cband0p1 p1 cap0p1 {2f*cfac}
Nsw0p1 cap0p1 en0 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband1p1 p1 cap1p1 {4f*cfac}
Nsw1p1 cap1p1 en1 vss vss nmos_lvt l=40n nfin=12 $ 3 fins per fF, RC near 2 ps
Cband2p1 p1 cap2p1 {8f*cfac}
Nsw2p1 cap2p1 en2 vss vss nmos_lvt l=40n nfin=24 $ 3 fins per fF, RC near 2 ps
Cband3p1 p1 cap3p1 {16f*cfac}
Nsw3p1 cap3p1 en3 vss vss nmos_lvt l=40n nfin=48 $ 3 fins per fF, RC near 2 ps
Cband0n1 n1 cap0n1 {2f*cfac}
Nsw0n1 cap0n1 en0 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband1n1 n1 cap1n1 {4f*cfac}
Nsw1n1 cap1n1 en1 vss vss nmos_lvt l=40n nfin=12 $ 3 fins per fF, RC near 2 ps
Cband2n1 n1 cap2n1 {8f*cfac}
Nsw2n1 cap2n1 en2 vss vss nmos_lvt l=40n nfin=24 $ 3 fins per fF, RC near 2 ps
Cband3n1 n1 cap3n1 {16f*cfac}
Nsw3n1 cap3n1 en3 vss vss nmos_lvt l=40n nfin=48 $ 3 fins per fF, RC near 2 ps

* band capacitors on stage 2
Cband0p2 p2 cap0p2 {2f*cfac}
Nsw0p2 cap0p2 en0 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband1p2 p2 cap1p2 {4f*cfac}
Nsw1p2 cap1p2 en1 vss vss nmos_lvt l=40n nfin=12 $ 3 fins per fF, RC near 2 ps
Cband2p2 p2 cap2p2 {8f*cfac}
Nsw2p2 cap2p2 en2 vss vss nmos_lvt l=40n nfin=24 $ 3 fins per fF, RC near 2 ps
Cband3p2 p2 cap3p2 {16f*cfac}
Nsw3p2 cap3p2 en3 vss vss nmos_lvt l=40n nfin=48 $ 3 fins per fF, RC near 2 ps
Cband0n2 n2 cap0n2 {2f*cfac}
Nsw0n2 cap0n2 en0 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband1n2 n2 cap1n2 {4f*cfac}
Nsw1n2 cap1n2 en1 vss vss nmos_lvt l=40n nfin=12 $ 3 fins per fF, RC near 2 ps
Cband2n2 n2 cap2n2 {8f*cfac}
Nsw2n2 cap2n2 en2 vss vss nmos_lvt l=40n nfin=24 $ 3 fins per fF, RC near 2 ps
Cband3n2 n2 cap3n2 {16f*cfac}
Nsw3n2 cap3n2 en3 vss vss nmos_lvt l=40n nfin=48 $ 3 fins per fF, RC near 2 ps

* band capacitors on stage 3
Cband0p3 p3 cap0p3 {2f*cfac}
Nsw0p3 cap0p3 en0 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband1p3 p3 cap1p3 {4f*cfac}
Nsw1p3 cap1p3 en1 vss vss nmos_lvt l=40n nfin=12 $ 3 fins per fF, RC near 2 ps
Cband2p3 p3 cap2p3 {8f*cfac}
Nsw2p3 cap2p3 en2 vss vss nmos_lvt l=40n nfin=24 $ 3 fins per fF, RC near 2 ps
Cband3p3 p3 cap3p3 {16f*cfac}
Nsw3p3 cap3p3 en3 vss vss nmos_lvt l=40n nfin=48 $ 3 fins per fF, RC near 2 ps
Cband0n3 n3 cap0n3 {2f*cfac}
Nsw0n3 cap0n3 en0 vss vss nmos_lvt l=40n nfin=6 $ 3 fins per fF, RC near 2 ps
Cband1n3 n3 cap1n3 {4f*cfac}
Nsw1n3 cap1n3 en1 vss vss nmos_lvt l=40n nfin=12 $ 3 fins per fF, RC near 2 ps
Cband2n3 n3 cap2n3 {8f*cfac}
Nsw2n3 cap2n3 en2 vss vss nmos_lvt l=40n nfin=24 $ 3 fins per fF, RC near 2 ps
Cband3n3 n3 cap3n3 {16f*cfac}
Nsw3n3 cap3n3 en3 vss vss nmos_lvt l=40n nfin=48 $ 3 fins per fF, RC near 2 ps

* band enables, low adds the capacitor
Nen3up en3 b3 vdd vdd pmos_lvt l=40n nfin=16 $ 384 switch fins settle in about 0.1 ns
Nen3dn en3 b3 vss vss nmos_lvt l=40n nfin=8 $ 384 switch fins settle in about 0.1 ns
Nen2up en2 b2 vdd vdd pmos_lvt l=40n nfin=8 $ half of bit 3
Nen2dn en2 b2 vss vss nmos_lvt l=40n nfin=4 $ half of bit 3
Nen1up en1 b1 vdd vdd pmos_lvt l=40n nfin=4 $ quarter of bit 3
Nen1dn en1 b1 vss vss nmos_lvt l=40n nfin=2 $ quarter of bit 3
Nen0up en0 b0 vdd vdd pmos_lvt l=40n nfin=2 $ smallest driver
Nen0dn en0 b0 vss vss nmos_lvt l=40n nfin=1 $ smallest driver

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
Cwcap0n0 cap0n0 vss {cwire}
Cwcap1n0 cap1n0 vss {cwire}
Cwcap2n0 cap2n0 vss {cwire}
Cwcap3n0 cap3n0 vss {cwire}
Cwcap0p1 cap0p1 vss {cwire}
Cwcap1p1 cap1p1 vss {cwire}
Cwcap2p1 cap2p1 vss {cwire}
Cwcap3p1 cap3p1 vss {cwire}
Cwcap0n1 cap0n1 vss {cwire}
Cwcap1n1 cap1n1 vss {cwire}
Cwcap2n1 cap2n1 vss {cwire}
Cwcap3n1 cap3n1 vss {cwire}
Cwcap0p2 cap0p2 vss {cwire}
Cwcap1p2 cap1p2 vss {cwire}
Cwcap2p2 cap2p2 vss {cwire}
Cwcap3p2 cap3p2 vss {cwire}
Cwcap0n2 cap0n2 vss {cwire}
Cwcap1n2 cap1n2 vss {cwire}
Cwcap2n2 cap2n2 vss {cwire}
Cwcap3n2 cap3n2 vss {cwire}
Cwcap0p3 cap0p3 vss {cwire}
Cwcap1p3 cap1p3 vss {cwire}
Cwcap2p3 cap2p3 vss {cwire}
Cwcap3p3 cap3p3 vss {cwire}
Cwcap0n3 cap0n3 vss {cwire}
Cwcap1n3 cap1n3 vss {cwire}
Cwcap2n3 cap2n3 vss {cwire}
Cwcap3n3 cap3n3 vss {cwire}
Cwen3 en3 vss {cwire}
Cwen2 en2 vss {cwire}
Cwen1 en1 vss {cwire}
Cwen0 en0 vss {cwire}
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
