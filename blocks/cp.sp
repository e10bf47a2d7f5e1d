* Charge pump
.subckt cp up upb dn dnb icp1 icp0 preset vctrl vdd vss

* rate bits
Nicp0_b_p icp0_b icp0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nicp0_b_n icp0_b icp0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nicp1_b_p icp1_b icp1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nicp1_b_n icp1_b icp1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* tail bias for the amplifiers
Rtail vdd tail_n {300k*rfac} $ about 1.3 uA
Ntail_n tail_n tail_n vss vss nmos_lvt l=80n nfin=1 $ long, sets the bias with the resistor

* reference voltage, 0.28 of vdd below the supply
Rset_top vdd vset {80k*rfac} $ a ratio, so free of rfac
Rset_bottom vset vss {205k*rfac} $ 2.5 uA

* Five units of the filter resistor carry the reference current. Change them
* with the filter's r, so that Icp times R stays V/5.
Rsense1 vdd sense1 {2.2k*rfac} $ filter unit
Rsense2 sense1 sense2 {2.2k*rfac} $ filter unit
Rsense3 sense2 sense3 {2.2k*rfac} $ filter unit
Rsense4 sense3 sense4 {2.2k*rfac} $ filter unit
Rsense5 sense4 vsense {2.2k*rfac} $ filter unit, 18 uA at tt

* reference amplifier, two stages
Nset_tail set_tail tail_n vss vss nmos_lvt l=80n nfin=2 $ twice the bias
Nset_in_a set_a vsense set_tail vss nmos_lvt l=40n nfin=32 $ wide for matching
Nset_in_b set_b vset set_tail vss nmos_lvt l=40n nfin=32 $ wide for matching
Nset_load_a set_a set_a vdd vdd pmos_lvt l=160n nfin=16 $ long and wide for matching
Nset_load_b set_b set_a vdd vdd pmos_lvt l=160n nfin=16 $ long and wide for matching
Nset_out_p set_gate set_b vdd vdd pmos_lvt l=160n nfin=32 $ two loads, as it carries twice their current
Nset_out_n set_gate tail_n vss vss nmos_lvt l=80n nfin=2 $ twice the bias
Cset set_b set_gate {20f*cfac} $ Miller capacitor, dominant pole
Nset_follower nbias set_gate vsense vdd pmos_lvt l=20n nfin=8 $ wide, low gate drive
Nnbias nbias nbias nbias_s vss nmos_lvt l=160n nfin=40 $ four nmos units
Nnbias_sw nbias_s vdd vss vss nmos_lvt l=20n nfin=20 $ four rate switches

* pmos units
Nup_sw1 up_s1 vss vdd vdd pmos_lvt l=20n nfin=5 $ rate switch, small drop
Nup_unit1 source_up pbias up_s1 vdd pmos_lvt l=160n nfin=16 $ long for output resistance and matching
Nup_sw2 up_s2 vss vdd vdd pmos_lvt l=20n nfin=5 $ rate switch, small drop
Nup_unit2 source_up pbias up_s2 vdd pmos_lvt l=160n nfin=16 $ long for output resistance and matching
Nup_sw3 up_s3 vss vdd vdd pmos_lvt l=20n nfin=5 $ rate switch, small drop
Nup_unit3 source_up pbias up_s3 vdd pmos_lvt l=160n nfin=16 $ long for output resistance and matching
Nup_sw4 up_s4 icp0_b vdd vdd pmos_lvt l=20n nfin=5 $ rate switch, small drop
Nup_unit4 source_up pbias up_s4 vdd pmos_lvt l=160n nfin=16 $ long for output resistance and matching
Nup_sw5 up_s5 icp1_b vdd vdd pmos_lvt l=20n nfin=5 $ rate switch, small drop
Nup_unit5 source_up pbias up_s5 vdd pmos_lvt l=160n nfin=16 $ long for output resistance and matching
Nup_sw6 up_s6 icp1_b vdd vdd pmos_lvt l=20n nfin=5 $ rate switch, small drop
Nup_unit6 source_up pbias up_s6 vdd pmos_lvt l=160n nfin=16 $ long for output resistance and matching

* nmos units
Ndn_sw1 dn_s1 vdd vss vss nmos_lvt l=20n nfin=5 $ rate switch, small drop
Ndn_unit1 source_dn nbias dn_s1 vss nmos_lvt l=160n nfin=10 $ long for output resistance and matching
Ndn_sw2 dn_s2 vdd vss vss nmos_lvt l=20n nfin=5 $ rate switch, small drop
Ndn_unit2 source_dn nbias dn_s2 vss nmos_lvt l=160n nfin=10 $ long for output resistance and matching
Ndn_sw3 dn_s3 vdd vss vss nmos_lvt l=20n nfin=5 $ rate switch, small drop
Ndn_unit3 source_dn nbias dn_s3 vss nmos_lvt l=160n nfin=10 $ long for output resistance and matching
Ndn_sw4 dn_s4 icp0 vss vss nmos_lvt l=20n nfin=5 $ rate switch, small drop
Ndn_unit4 source_dn nbias dn_s4 vss nmos_lvt l=160n nfin=10 $ long for output resistance and matching
Ndn_sw5 dn_s5 icp1 vss vss nmos_lvt l=20n nfin=5 $ rate switch, small drop
Ndn_unit5 source_dn nbias dn_s5 vss nmos_lvt l=160n nfin=10 $ long for output resistance and matching
Ndn_sw6 dn_s6 icp1 vss vss nmos_lvt l=20n nfin=5 $ rate switch, small drop
Ndn_unit6 source_dn nbias dn_s6 vss nmos_lvt l=160n nfin=10 $ long for output resistance and matching

* steering
Nsteer_up vctrl upb source_up vdd pmos_lvt l=20n nfin=10 $ drop at six units near the replica at one
Nsteer_up_dummy dummy up source_up vdd pmos_lvt l=20n nfin=10 $ same as its pair
Nsteer_dn vctrl dn source_dn vss nmos_lvt l=20n nfin=10 $ drop at six units near the replica at one
Nsteer_dn_dummy dummy dnb source_dn vss nmos_lvt l=20n nfin=10 $ same as its pair

* dummy follower
Nbuf_tail buf_tail tail_n vss vss nmos_lvt l=80n nfin=4 $ takes up a mismatch of the pump currents
Nbuf_in_a buf_mirror vctrl buf_tail vss nmos_lvt l=40n nfin=8 $ wide pair, works down to 0.25 V
Nbuf_in_b dummy dummy buf_tail vss nmos_lvt l=40n nfin=8 $ wide pair
Nbuf_load_a buf_mirror buf_mirror vdd vdd pmos_lvt l=80n nfin=2 $ long load
Nbuf_load_b dummy buf_mirror vdd vdd pmos_lvt l=80n nfin=2 $ long load
Cdummy dummy vss {200f*cfac} $ holds the dummy through a pulse, the follower is slow

* replica
Nrep_up_sw rep_ps vss vdd vdd pmos_lvt l=20n nfin=20 $ four rate switches
Nrep_up rep_up pbias rep_ps vdd pmos_lvt l=160n nfin=64 $ four pmos units, so its mismatch is halved
Nrep_steer_up rep_mid vss rep_up vdd pmos_lvt l=20n nfin=10 $ as the steering switch at the nominal code
Nrep_steer_dn rep_mid vdd rep_dn vss nmos_lvt l=20n nfin=10 $ as the steering switch at the nominal code
Nrep_dn rep_dn nbias rep_ns vss nmos_lvt l=160n nfin=40 $ four nmos units
Nrep_dn_sw rep_ns vdd vss vss nmos_lvt l=20n nfin=20 $ four rate switches

* replica amplifier
* The amplifier sets pbias so that the replica's UP and DN currents meet with
* its midpoint at vctrl. Every pmos unit then matches its nmos unit at the
* present vctrl, which the supply headroom alone would not give at ss.
Namp_tail amp_tail tail_n vss vss nmos_lvt l=80n nfin=1 $ tail from the bias
Namp_in_a amp_a rep_mid amp_tail vss nmos_lvt l=40n nfin=4 $ wide pair, works down to 0.25 V
Namp_in_b amp_b vctrl amp_tail vss nmos_lvt l=40n nfin=4 $ wide pair
Namp_load_a amp_a amp_a vdd vdd pmos_lvt l=80n nfin=1 $ long load
Namp_load_b amp_b amp_b vdd vdd pmos_lvt l=80n nfin=1 $ long load
Namp_out_p pbias amp_a vdd vdd pmos_lvt l=80n nfin=1 $ output swing free of the input level
Namp_copy amp_m amp_b vdd vdd pmos_lvt l=80n nfin=1 $ to the nmos mirror
Namp_mirror amp_m amp_m vss vss nmos_lvt l=80n nfin=1 $ long
Namp_out_n pbias amp_m vss vss nmos_lvt l=80n nfin=1 $ long
Cmiller pbias rep_mid {50f*cfac} $ splits the poles of the two high-impedance nodes

* preset
Npreset_b_p preset_b preset vdd vdd pmos_lvt l=20n nfin=2 $ drives the wide switches, slow is fine
Npreset_b_n preset_b preset vss vss nmos_lvt l=20n nfin=2 $ drives the wide switches, slow is fine
Npreset_top pre_top preset_b vdd vdd pmos_lvt l=20n nfin=64 $ drop in proportion to its resistor
Rpreset_top pre_top pre_mid {500*rfac} $ tap at 0.68 of vdd with the switch drops
Rpreset_bottom pre_mid pre_bottom {1020*rfac} $ 0.35 mA, only while preset is high
Npreset_bottom pre_bottom preset vss vss nmos_lvt l=20n nfin=20 $ drop in proportion to its resistor
Npreset_pass_p vctrl preset_b pre_mid vdd pmos_lvt l=20n nfin=64 $ pmos alone, its gate drive is 0.45 V or more

* Park the divider tap on the dummy while preset is low. The open pass gate then
* sees no voltage and leaks nothing into vctrl at hot.
Npark_n pre_mid preset_b dummy vss nmos_lvt l=20n nfin=1 $ carries leakage only
Npark_p pre_mid preset dummy vdd pmos_lvt l=20n nfin=1 $ carries leakage only

* wire load
Cw_icp0_b icp0_b vss {cwire}
Cw_icp1_b icp1_b vss {cwire}
Cw_tail_n tail_n vss {cwire}
Cw_vset vset vss {cwire}
Cw_sense1 sense1 vss {cwire}
Cw_sense2 sense2 vss {cwire}
Cw_sense3 sense3 vss {cwire}
Cw_sense4 sense4 vss {cwire}
Cw_vsense vsense vss {cwire}
Cw_set_tail set_tail vss {cwire}
Cw_set_a set_a vss {cwire}
Cw_set_b set_b vss {cwire}
Cw_set_gate set_gate vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_nbias_s nbias_s vss {cwire}
Cw_up_s1 up_s1 vss {cwire}
Cw_up_s2 up_s2 vss {cwire}
Cw_up_s3 up_s3 vss {cwire}
Cw_up_s4 up_s4 vss {cwire}
Cw_up_s5 up_s5 vss {cwire}
Cw_up_s6 up_s6 vss {cwire}
Cw_source_up source_up vss {cwire}
Cw_dn_s1 dn_s1 vss {cwire}
Cw_dn_s2 dn_s2 vss {cwire}
Cw_dn_s3 dn_s3 vss {cwire}
Cw_dn_s4 dn_s4 vss {cwire}
Cw_dn_s5 dn_s5 vss {cwire}
Cw_dn_s6 dn_s6 vss {cwire}
Cw_source_dn source_dn vss {cwire}
Cw_buf_tail buf_tail vss {cwire}
Cw_buf_mirror buf_mirror vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_rep_ps rep_ps vss {cwire}
Cw_rep_up rep_up vss {cwire}
Cw_rep_mid rep_mid vss {cwire}
Cw_rep_dn rep_dn vss {cwire}
Cw_rep_ns rep_ns vss {cwire}
Cw_amp_tail amp_tail vss {cwire}
Cw_amp_a amp_a vss {cwire}
Cw_amp_b amp_b vss {cwire}
Cw_amp_m amp_m vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_preset_b preset_b vss {cwire}
Cw_pre_top pre_top vss {cwire}
Cw_pre_mid pre_mid vss {cwire}
Cw_pre_bottom pre_bottom vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends cp
