* Phase-frequency detector
.subckt pfd ref fb clr up upb dn dnb wide vdd vss

* reference flop
Nup_arm_p1 up_arm_s ref vdd vdd pmos_lvt l=20n nfin=2 $ arms while ref is low
Nup_arm_p2 up_arm reset up_arm_s vdd pmos_lvt l=20n nfin=2 $ opened by reset
Nup_arm_n up_arm reset vss vss nmos_lvt l=20n nfin=2 $ fast disarm, starts the pulse end
Nup_bar_p up_bar up_arm vdd vdd pmos_lvt l=20n nfin=2 $ clears UP on disarm
Nup_bar_n1 up_bar ref up_bar_s vss nmos_lvt l=20n nfin=2 $ clock next to the output, no charge sharing on arming
Nup_bar_n2 up_bar_s up_arm vss vss nmos_lvt l=20n nfin=2 $ stack matches the clock device

* feedback flop
Ndn_arm_p1 dn_arm_s fb vdd vdd pmos_lvt l=20n nfin=2 $ arms while fb is low
Ndn_arm_p2 dn_arm reset dn_arm_s vdd pmos_lvt l=20n nfin=2 $ opened by reset
Ndn_arm_n dn_arm reset vss vss nmos_lvt l=20n nfin=2 $ fast disarm, starts the pulse end
Ndn_bar_p dn_bar dn_arm vdd vdd pmos_lvt l=20n nfin=2 $ clears DN on disarm
Ndn_bar_n1 dn_bar fb dn_bar_s vss nmos_lvt l=20n nfin=2 $ clock next to the output, no charge sharing on arming
Ndn_bar_n2 dn_bar_s dn_arm vss vss nmos_lvt l=20n nfin=2 $ stack matches the clock device

* reset when both are up
Nboth_p1 both_s up_bar vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nboth_p2 both dn_bar both_s vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nboth_n1 both up_bar vss vss nmos_lvt l=20n nfin=1 $ minimum
Nboth_n2 both dn_bar vss vss nmos_lvt l=20n nfin=1 $ minimum

* reset delay
Nreset_1p reset_1 both vdd vdd pmos_lvt l=50n nfin=1 $ delay cell, sets the 25 ps floor at ff
Nreset_1n reset_1 both vss vss nmos_lvt l=50n nfin=1 $ delay cell
Nreset_2p reset reset_1 vdd vdd pmos_lvt l=20n nfin=2 $ drives four reset gates
Nreset_2n reset reset_1 vss vss nmos_lvt l=20n nfin=2 $ drives four reset gates

* UP outputs
Nup_raw_p up_raw up_bar vdd vdd pmos_lvt l=20n nfin=2 $ UP for the sampler and upb
Nup_raw_n up_raw up_bar vss vss nmos_lvt l=20n nfin=2 $ UP for the sampler and upb
Nupb_p upb up_raw vdd vdd pmos_lvt l=20n nfin=2 $ second inversion
Nupb_n upb up_raw vss vss nmos_lvt l=20n nfin=2 $ second inversion
Nup_pass_n up_bar vdd up_pass vss nmos_lvt l=20n nfin=1 $ pass gate stands in for one inversion
Nup_pass_p up_bar vss up_pass vdd pmos_lvt l=20n nfin=1 $ pass gate stands in for one inversion
Nup_p up up_pass vdd vdd pmos_lvt l=20n nfin=2 $ output inversion
Nup_n up up_pass vss vss nmos_lvt l=20n nfin=2 $ output inversion

* DN outputs
Ndn_raw_p dn_raw dn_bar vdd vdd pmos_lvt l=20n nfin=2 $ DN for the sampler and dnb
Ndn_raw_n dn_raw dn_bar vss vss nmos_lvt l=20n nfin=2 $ DN for the sampler and dnb
Ndnb_p dnb dn_raw vdd vdd pmos_lvt l=20n nfin=2 $ second inversion
Ndnb_n dnb dn_raw vss vss nmos_lvt l=20n nfin=2 $ second inversion
Ndn_pass_n dn_bar vdd dn_pass vss nmos_lvt l=20n nfin=1 $ pass gate stands in for one inversion
Ndn_pass_p dn_bar vss dn_pass vdd pmos_lvt l=20n nfin=1 $ pass gate stands in for one inversion
Ndn_p dn dn_pass vdd vdd pmos_lvt l=20n nfin=2 $ output inversion
Ndn_n dn dn_pass vss vss nmos_lvt l=20n nfin=2 $ output inversion

* late reference
* A copy of the flop, its reset loop and the sampler's input stage times the
* sample: ref_copy_open rises when up_open would for feedback that arrives with
* the reference. One more delay cell and a NOR of the reset path's kinds raise
* ref_late a fixed fraction of the reset pulse later. Every copied device has
* the size and load of the one it copies, so the sampling instant follows the
* reset pulse over corners and wire load.
Nref_copy_arm_p1 ref_copy_arm_s ref vdd vdd pmos_lvt l=20n nfin=2 $ copies up_arm, same ref load
Nref_copy_arm_p2 ref_copy_arm ref_copy_reset ref_copy_arm_s vdd pmos_lvt l=20n nfin=2 $ copies up_arm
Nref_copy_arm_n ref_copy_arm ref_copy_reset vss vss nmos_lvt l=20n nfin=2 $ copies the disarm
Nref_copy_bar_p ref_copy_bar ref_copy_arm vdd vdd pmos_lvt l=20n nfin=2 $ copies up_bar
Nref_copy_bar_n1 ref_copy_bar ref ref_copy_bar_s vss nmos_lvt l=20n nfin=2 $ copies up_bar, same ref load
Nref_copy_bar_n2 ref_copy_bar_s ref_copy_arm vss vss nmos_lvt l=20n nfin=2 $ copies up_bar
Nref_copy_pre ref_copy_bar ref vdd vdd pmos_lvt l=20n nfin=1 $ precharge while ref is low, so the node never floats
* DN comes last at the lag threshold, so the copied NOR switches its output-side pmos
Nref_copy_both_p1 ref_copy_both_s vss vdd vdd pmos_lvt l=20n nfin=2 $ on, as for UP set first
Nref_copy_both_p2 ref_copy_both ref_copy_bar ref_copy_both_s vdd pmos_lvt l=20n nfin=2 $ copies the NOR, last input
Nref_copy_both_n1 ref_copy_both ref_copy_bar vss vss nmos_lvt l=20n nfin=1 $ copies the NOR
Nref_copy_both_n2 ref_copy_both vss vss vss nmos_lvt l=20n nfin=1 $ off, drain load of the NOR
Nref_copy_reset_1p ref_copy_reset_1 ref_copy_both vdd vdd pmos_lvt l=50n nfin=1 $ copies the reset delay cell
Nref_copy_reset_1n ref_copy_reset_1 ref_copy_both vss vss nmos_lvt l=50n nfin=1 $ copies the reset delay cell
Nref_copy_reset_2p ref_copy_reset ref_copy_reset_1 vdd vdd pmos_lvt l=20n nfin=2 $ copies the reset driver
Nref_copy_reset_2n ref_copy_reset ref_copy_reset_1 vss vss nmos_lvt l=20n nfin=2 $ copies the reset driver
Nref_copy_spare_p ref_copy_spare ref_copy_reset vdd vdd pmos_lvt l=20n nfin=2 $ load of the DN flop's reset gates
Nref_copy_spare_n ref_copy_spare ref_copy_reset vss vss nmos_lvt l=20n nfin=2 $ load of the DN flop's reset gates
Nref_copy_pass_n ref_copy_bar vdd ref_copy_pass vss nmos_lvt l=20n nfin=1 $ load of the UP pass gate
Nref_copy_pass_p ref_copy_bar vss ref_copy_pass vdd pmos_lvt l=20n nfin=1 $ load of the UP pass gate
Nref_copy_out_p ref_copy_out ref_copy_pass vdd vdd pmos_lvt l=20n nfin=2 $ load of the UP inverter
Nref_copy_out_n ref_copy_out ref_copy_pass vss vss nmos_lvt l=20n nfin=2 $ load of the UP inverter
Nref_copy_raw_p ref_copy_raw ref_copy_bar vdd vdd pmos_lvt l=20n nfin=2 $ copies up_raw
Nref_copy_raw_n ref_copy_raw ref_copy_bar vss vss nmos_lvt l=20n nfin=2 $ copies up_raw
Nref_copy_outb_p ref_copy_outb ref_copy_raw vdd vdd pmos_lvt l=20n nfin=2 $ load of the upb inverter
Nref_copy_outb_n ref_copy_outb ref_copy_raw vss vss nmos_lvt l=20n nfin=2 $ load of the upb inverter
Nref_copy_open_p1 ref_copy_open_s1 ref_copy_raw vdd vdd pmos_lvt l=20n nfin=2 $ copies up_open
Nref_copy_open_p2 ref_copy_open_s2 vss ref_copy_open_s1 vdd pmos_lvt l=20n nfin=2 $ on, as for a clear flag
Nref_copy_open_p3 ref_copy_open vss ref_copy_open_s2 vdd pmos_lvt l=20n nfin=2 $ on, as before the sample
Nref_copy_open_n1 ref_copy_open ref_copy_raw vss vss nmos_lvt l=20n nfin=1 $ copies up_open
Nref_copy_open_n2 ref_copy_open vss vss vss nmos_lvt l=20n nfin=1 $ off, drain load of up_open
Nref_late_1p ref_late_1 ref_copy_open vdd vdd pmos_lvt l=85n nfin=1 $ delay cell, its length sets the fraction
Nref_late_1n ref_late_1 ref_copy_open vss vss nmos_lvt l=85n nfin=1 $ delay cell, its length sets the fraction
Nref_late_2p1 ref_late_s ref_copy_arm vdd vdd pmos_lvt l=20n nfin=2 $ NOR of the reset path's kind, open once the copy has reset
Nref_late_2p2 ref_late ref_late_1 ref_late_s vdd pmos_lvt l=20n nfin=2 $ NOR of the reset path's kind
Nref_late_2n1 ref_late ref_late_1 vss vss nmos_lvt l=20n nfin=1 $ NOR of the reset path's kind
Nref_late_2n2 ref_late ref_copy_arm vss vss nmos_lvt l=20n nfin=1 $ NOR of the reset path's kind, holds ref_late low while armed

* late feedback
* As the late reference, for DN at the lead threshold. The copied NOR switches the
* same input as the reference's copy: with the supply-side input, as UP arrives at
* the lead threshold, the lead threshold came 1.7 ps above the lag threshold at ss.
Nfb_copy_arm_p1 fb_copy_arm_s fb vdd vdd pmos_lvt l=20n nfin=2 $ copies dn_arm, same fb load
Nfb_copy_arm_p2 fb_copy_arm fb_copy_reset fb_copy_arm_s vdd pmos_lvt l=20n nfin=2 $ copies dn_arm
Nfb_copy_arm_n fb_copy_arm fb_copy_reset vss vss nmos_lvt l=20n nfin=2 $ copies the disarm
Nfb_copy_bar_p fb_copy_bar fb_copy_arm vdd vdd pmos_lvt l=20n nfin=2 $ copies dn_bar
Nfb_copy_bar_n1 fb_copy_bar fb fb_copy_bar_s vss nmos_lvt l=20n nfin=2 $ copies dn_bar, same fb load
Nfb_copy_bar_n2 fb_copy_bar_s fb_copy_arm vss vss nmos_lvt l=20n nfin=2 $ copies dn_bar
Nfb_copy_pre fb_copy_bar fb vdd vdd pmos_lvt l=20n nfin=1 $ precharge while fb is low, so the node never floats
Nfb_copy_both_p1 fb_copy_both_s vss vdd vdd pmos_lvt l=20n nfin=2 $ on, as in the reference's copy
Nfb_copy_both_p2 fb_copy_both fb_copy_bar fb_copy_both_s vdd pmos_lvt l=20n nfin=2 $ copies the NOR
Nfb_copy_both_n1 fb_copy_both fb_copy_bar vss vss nmos_lvt l=20n nfin=1 $ copies the NOR
Nfb_copy_both_n2 fb_copy_both vss vss vss nmos_lvt l=20n nfin=1 $ off, drain load of the NOR
Nfb_copy_reset_1p fb_copy_reset_1 fb_copy_both vdd vdd pmos_lvt l=50n nfin=1 $ copies the reset delay cell
Nfb_copy_reset_1n fb_copy_reset_1 fb_copy_both vss vss nmos_lvt l=50n nfin=1 $ copies the reset delay cell
Nfb_copy_reset_2p fb_copy_reset fb_copy_reset_1 vdd vdd pmos_lvt l=20n nfin=2 $ copies the reset driver
Nfb_copy_reset_2n fb_copy_reset fb_copy_reset_1 vss vss nmos_lvt l=20n nfin=2 $ copies the reset driver
Nfb_copy_spare_p fb_copy_spare fb_copy_reset vdd vdd pmos_lvt l=20n nfin=2 $ load of the UP flop's reset gates
Nfb_copy_spare_n fb_copy_spare fb_copy_reset vss vss nmos_lvt l=20n nfin=2 $ load of the UP flop's reset gates
Nfb_copy_pass_n fb_copy_bar vdd fb_copy_pass vss nmos_lvt l=20n nfin=1 $ load of the DN pass gate
Nfb_copy_pass_p fb_copy_bar vss fb_copy_pass vdd pmos_lvt l=20n nfin=1 $ load of the DN pass gate
Nfb_copy_out_p fb_copy_out fb_copy_pass vdd vdd pmos_lvt l=20n nfin=2 $ load of the DN inverter
Nfb_copy_out_n fb_copy_out fb_copy_pass vss vss nmos_lvt l=20n nfin=2 $ load of the DN inverter
Nfb_copy_raw_p fb_copy_raw fb_copy_bar vdd vdd pmos_lvt l=20n nfin=2 $ copies dn_raw
Nfb_copy_raw_n fb_copy_raw fb_copy_bar vss vss nmos_lvt l=20n nfin=2 $ copies dn_raw
Nfb_copy_outb_p fb_copy_outb fb_copy_raw vdd vdd pmos_lvt l=20n nfin=2 $ load of the dnb inverter
Nfb_copy_outb_n fb_copy_outb fb_copy_raw vss vss nmos_lvt l=20n nfin=2 $ load of the dnb inverter
Nfb_copy_open_p1 fb_copy_open_s1 fb_copy_raw vdd vdd pmos_lvt l=20n nfin=2 $ copies dn_open
Nfb_copy_open_p2 fb_copy_open_s2 vss fb_copy_open_s1 vdd pmos_lvt l=20n nfin=2 $ on, as for a clear flag
Nfb_copy_open_p3 fb_copy_open vss fb_copy_open_s2 vdd pmos_lvt l=20n nfin=2 $ on, as before the sample
Nfb_copy_open_n1 fb_copy_open fb_copy_raw vss vss nmos_lvt l=20n nfin=1 $ copies dn_open
Nfb_copy_open_n2 fb_copy_open vss vss vss nmos_lvt l=20n nfin=1 $ off, drain load of dn_open
Nfb_late_1p fb_late_1 fb_copy_open vdd vdd pmos_lvt l=85n nfin=1 $ delay cell, its length sets the fraction
Nfb_late_1n fb_late_1 fb_copy_open vss vss nmos_lvt l=85n nfin=1 $ delay cell, its length sets the fraction
Nfb_late_2p1 fb_late_s fb_copy_arm vdd vdd pmos_lvt l=20n nfin=2 $ NOR of the reset path's kind, open once the copy has reset
Nfb_late_2p2 fb_late fb_late_1 fb_late_s vdd pmos_lvt l=20n nfin=2 $ NOR of the reset path's kind
Nfb_late_2n1 fb_late fb_late_1 vss vss nmos_lvt l=20n nfin=1 $ NOR of the reset path's kind
Nfb_late_2n2 fb_late fb_copy_arm vss vss nmos_lvt l=20n nfin=1 $ NOR of the reset path's kind, holds fb_late low while armed

* UP sampler, sticky
* A flop with D = UP or flag, so a one stays until the clear pulse.
Nup_open_p1 up_open_s1 up_raw vdd vdd pmos_lvt l=20n nfin=2 $ three in series, doubled
Nup_open_p2 up_open_s2 up_flag up_open_s1 vdd pmos_lvt l=20n nfin=2 $ three in series, doubled
Nup_open_p3 up_open ref_late up_open_s2 vdd pmos_lvt l=20n nfin=2 $ transparent while ref_late is low
Nup_open_n1 up_open up_raw vss vss nmos_lvt l=20n nfin=1 $ minimum
Nup_open_n2 up_open up_flag vss vss nmos_lvt l=20n nfin=1 $ minimum
Nup_eval_p1 up_eval_s clear_pulse vdd vdd pmos_lvt l=20n nfin=1 $ no precharge during clear
Nup_eval_p2 up_eval ref_late up_eval_s vdd pmos_lvt l=20n nfin=1 $ precharge while ref_late is low
Nup_eval_n1 up_eval up_open up_eval_f vss nmos_lvt l=20n nfin=1 $ minimum
Nup_eval_n2 up_eval_f ref_late vss vss nmos_lvt l=20n nfin=1 $ minimum
Nup_eval_n3 up_eval clear_pulse vss vss nmos_lvt l=20n nfin=1 $ clear
Nup_flag_b_p up_flag_b up_eval vdd vdd pmos_lvt l=20n nfin=2 $ overrides the keeper on clear
Nup_flag_b_n1 up_flag_b ref_late up_flag_b_s vss nmos_lvt l=20n nfin=1 $ minimum
Nup_flag_b_n2 up_flag_b_s up_eval vss vss nmos_lvt l=20n nfin=1 $ minimum
Nup_flag_p up_flag up_flag_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nup_flag_n up_flag up_flag_b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nup_keep_p up_flag_b up_flag vdd vdd pmos_lvt l=60n nfin=1 $ weak keeper, the flag is static
Nup_keep_n up_flag_b up_flag vss vss nmos_lvt l=60n nfin=1 $ weak keeper

* DN sampler, sticky
* Sampled on late feedback. A sampler on the reference alone misses feedback
* that leads, since both outputs have reset by the time the reference is late.
Ndn_open_p1 dn_open_s1 dn_raw vdd vdd pmos_lvt l=20n nfin=2 $ three in series, doubled
Ndn_open_p2 dn_open_s2 dn_flag dn_open_s1 vdd pmos_lvt l=20n nfin=2 $ three in series, doubled
Ndn_open_p3 dn_open fb_late dn_open_s2 vdd pmos_lvt l=20n nfin=2 $ transparent while fb_late is low
Ndn_open_n1 dn_open dn_raw vss vss nmos_lvt l=20n nfin=1 $ minimum
Ndn_open_n2 dn_open dn_flag vss vss nmos_lvt l=20n nfin=1 $ minimum
Ndn_eval_p1 dn_eval_s clear_pulse vdd vdd pmos_lvt l=20n nfin=1 $ no precharge during clear
Ndn_eval_p2 dn_eval fb_late dn_eval_s vdd pmos_lvt l=20n nfin=1 $ precharge while fb_late is low
Ndn_eval_n1 dn_eval dn_open dn_eval_f vss nmos_lvt l=20n nfin=1 $ minimum
Ndn_eval_n2 dn_eval_f fb_late vss vss nmos_lvt l=20n nfin=1 $ minimum
Ndn_eval_n3 dn_eval clear_pulse vss vss nmos_lvt l=20n nfin=1 $ clear
Ndn_flag_b_p dn_flag_b dn_eval vdd vdd pmos_lvt l=20n nfin=2 $ overrides the keeper on clear
Ndn_flag_b_n1 dn_flag_b fb_late dn_flag_b_s vss nmos_lvt l=20n nfin=1 $ minimum
Ndn_flag_b_n2 dn_flag_b_s dn_eval vss vss nmos_lvt l=20n nfin=1 $ minimum
Ndn_flag_p dn_flag dn_flag_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ndn_flag_n dn_flag dn_flag_b vss vss nmos_lvt l=20n nfin=1 $ minimum
Ndn_keep_p dn_flag_b dn_flag vdd vdd pmos_lvt l=60n nfin=1 $ weak keeper, the flag is static
Ndn_keep_n dn_flag_b dn_flag vss vss nmos_lvt l=60n nfin=1 $ weak keeper

* wide flag
Nwide_p1 wide up_flag_b vdd vdd pmos_lvt l=20n nfin=2 $ drives the logic input
Nwide_p2 wide dn_flag_b vdd vdd pmos_lvt l=20n nfin=2 $ drives the logic input
Nwide_n1 wide up_flag_b wide_s vss nmos_lvt l=20n nfin=2 $ series pair, doubled
Nwide_n2 wide_s dn_flag_b vss vss nmos_lvt l=20n nfin=2 $ series pair, doubled

* clear pulse on each clr edge
Nclear_1p clear_1 clr vdd vdd pmos_lvt l=20n nfin=1 $ minimum input load
Nclear_1n clear_1 clr vss vss nmos_lvt l=20n nfin=1 $ minimum input load
Nclear_2p clear_2 clear_1 vdd vdd pmos_lvt l=40n nfin=1 $ delay cell
Nclear_2n clear_2 clear_1 vss vss nmos_lvt l=40n nfin=1 $ delay cell
Nclear_3p clear_3 clear_2 vdd vdd pmos_lvt l=40n nfin=1 $ delay cell
Nclear_3n clear_3 clear_2 vss vss nmos_lvt l=40n nfin=1 $ delay cell
Nclear_4p clear_4 clear_3 vdd vdd pmos_lvt l=40n nfin=1 $ delay cell
Nclear_4n clear_4 clear_3 vss vss nmos_lvt l=40n nfin=1 $ delay cell
Nclear_5p clear_5 clear_4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nclear_5n clear_5 clear_4 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nclear_x_p1 clear_x_s1 clr vdd vdd pmos_lvt l=20n nfin=2 $ AOI22, pull-up pairs doubled
Nclear_x_p2 clear_x_s1 clear_5 vdd vdd pmos_lvt l=20n nfin=2 $ AOI22
Nclear_x_p3 clear_x clear_1 clear_x_s1 vdd pmos_lvt l=20n nfin=2 $ AOI22
Nclear_x_p4 clear_x clear_4 clear_x_s1 vdd pmos_lvt l=20n nfin=2 $ AOI22
Nclear_x_n1 clear_x clr clear_x_s2 vss nmos_lvt l=20n nfin=1 $ AOI22
Nclear_x_n2 clear_x_s2 clear_5 vss vss nmos_lvt l=20n nfin=1 $ AOI22
Nclear_x_n3 clear_x clear_1 clear_x_s3 vss nmos_lvt l=20n nfin=1 $ AOI22
Nclear_x_n4 clear_x_s3 clear_4 vss vss nmos_lvt l=20n nfin=1 $ AOI22
Nclear_pulse_p clear_pulse clear_x vdd vdd pmos_lvt l=20n nfin=2 $ drives four clear gates
Nclear_pulse_n clear_pulse clear_x vss vss nmos_lvt l=20n nfin=2 $ drives four clear gates

* wire load
Cw_up_arm_s up_arm_s vss {cwire}
Cw_up_arm up_arm vss {cwire}
Cw_up_bar up_bar vss {cwire}
Cw_up_bar_s up_bar_s vss {cwire}
Cw_dn_arm_s dn_arm_s vss {cwire}
Cw_dn_arm dn_arm vss {cwire}
Cw_dn_bar dn_bar vss {cwire}
Cw_dn_bar_s dn_bar_s vss {cwire}
Cw_both_s both_s vss {cwire}
Cw_both both vss {cwire}
Cw_reset_1 reset_1 vss {cwire}
Cw_reset reset vss {cwire}
Cw_up_raw up_raw vss {cwire}
Cw_up_pass up_pass vss {cwire}
Cw_dn_raw dn_raw vss {cwire}
Cw_dn_pass dn_pass vss {cwire}
Cw_ref_copy_arm_s ref_copy_arm_s vss {cwire}
Cw_ref_copy_arm ref_copy_arm vss {cwire}
Cw_ref_copy_bar ref_copy_bar vss {cwire}
Cw_ref_copy_bar_s ref_copy_bar_s vss {cwire}
Cw_ref_copy_both_s ref_copy_both_s vss {cwire}
Cw_ref_copy_both ref_copy_both vss {cwire}
Cw_ref_copy_reset_1 ref_copy_reset_1 vss {cwire}
Cw_ref_copy_reset ref_copy_reset vss {cwire}
Cw_ref_copy_spare ref_copy_spare vss {cwire}
Cw_ref_copy_pass ref_copy_pass vss {cwire}
Cw_ref_copy_out ref_copy_out vss {cwire}
Cw_ref_copy_raw ref_copy_raw vss {cwire}
Cw_ref_copy_outb ref_copy_outb vss {cwire}
Cw_ref_copy_open_s1 ref_copy_open_s1 vss {cwire}
Cw_ref_copy_open_s2 ref_copy_open_s2 vss {cwire}
Cw_ref_copy_open ref_copy_open vss {cwire}
Cw_ref_late_1 ref_late_1 vss {cwire}
Cw_ref_late_s ref_late_s vss {cwire}
Cw_ref_late ref_late vss {cwire}
Cw_fb_copy_arm_s fb_copy_arm_s vss {cwire}
Cw_fb_copy_arm fb_copy_arm vss {cwire}
Cw_fb_copy_bar fb_copy_bar vss {cwire}
Cw_fb_copy_bar_s fb_copy_bar_s vss {cwire}
Cw_fb_copy_both_s fb_copy_both_s vss {cwire}
Cw_fb_copy_both fb_copy_both vss {cwire}
Cw_fb_copy_reset_1 fb_copy_reset_1 vss {cwire}
Cw_fb_copy_reset fb_copy_reset vss {cwire}
Cw_fb_copy_spare fb_copy_spare vss {cwire}
Cw_fb_copy_pass fb_copy_pass vss {cwire}
Cw_fb_copy_out fb_copy_out vss {cwire}
Cw_fb_copy_raw fb_copy_raw vss {cwire}
Cw_fb_copy_outb fb_copy_outb vss {cwire}
Cw_fb_copy_open_s1 fb_copy_open_s1 vss {cwire}
Cw_fb_copy_open_s2 fb_copy_open_s2 vss {cwire}
Cw_fb_copy_open fb_copy_open vss {cwire}
Cw_fb_late_1 fb_late_1 vss {cwire}
Cw_fb_late_s fb_late_s vss {cwire}
Cw_fb_late fb_late vss {cwire}
Cw_up_open_s1 up_open_s1 vss {cwire}
Cw_up_open_s2 up_open_s2 vss {cwire}
Cw_up_open up_open vss {cwire}
Cw_up_eval_s up_eval_s vss {cwire}
Cw_up_eval up_eval vss {cwire}
Cw_up_eval_f up_eval_f vss {cwire}
Cw_up_flag_b up_flag_b vss {cwire}
Cw_up_flag_b_s up_flag_b_s vss {cwire}
Cw_up_flag up_flag vss {cwire}
Cw_dn_open_s1 dn_open_s1 vss {cwire}
Cw_dn_open_s2 dn_open_s2 vss {cwire}
Cw_dn_open dn_open vss {cwire}
Cw_dn_eval_s dn_eval_s vss {cwire}
Cw_dn_eval dn_eval vss {cwire}
Cw_dn_eval_f dn_eval_f vss {cwire}
Cw_dn_flag_b dn_flag_b vss {cwire}
Cw_dn_flag_b_s dn_flag_b_s vss {cwire}
Cw_dn_flag dn_flag vss {cwire}
Cw_wide_s wide_s vss {cwire}
Cw_clear_1 clear_1 vss {cwire}
Cw_clear_2 clear_2 vss {cwire}
Cw_clear_3 clear_3 vss {cwire}
Cw_clear_4 clear_4 vss {cwire}
Cw_clear_5 clear_5 vss {cwire}
Cw_clear_x_s1 clear_x_s1 vss {cwire}
Cw_clear_x_s2 clear_x_s2 vss {cwire}
Cw_clear_x_s3 clear_x_s3 vss {cwire}
Cw_clear_x clear_x vss {cwire}
Cw_clear_pulse clear_pulse vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_wide wide vss {cwire}
.ends pfd
