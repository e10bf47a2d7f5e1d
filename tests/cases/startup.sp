* modulator, output buffer and converter from a cold start

* supply at full from time zero, as the settling run starts
Vdd vdd 0 {vdd}

* kit inverter pair between a source and a block input
* The sources drive gates directly, because an input driven through a resistor is far faster
* than the 4 ps step and rings under the trapezoidal rule.
.subckt drive a y vdd vss
Np1 mid a vdd vdd pmos_lvt l=20n nfin=4
Nn1 mid a vss vss nmos_lvt l=20n nfin=2
Np2 y mid vdd vdd pmos_lvt l=20n nfin=8
Nn2 y mid vss vss nmos_lvt l=20n nfin=4
Cmid mid vss {cwire}
Cy y vss {cwire}
.ends drive

* ring clock at 3.6 GHz
Vsrc src 0 pulse(0 {vdd} 20p 20p 20p 118.9p 277.8p)
Xdin src in vdd 0 drive

* code steps and jumps every 2.5 ns, select toggled every 1.2 ns
Vm5 mdrv5 0 pwl(0.0000n {1*vdd} 5.0000n {1*vdd} 5.0200n {0*vdd} 7.5000n {0*vdd} 7.5200n {1*vdd} 10.0000n {1*vdd} 10.0200n {0*vdd} 12.5000n {0*vdd} 12.5200n {1*vdd} 17.5000n {1*vdd} 17.5200n {0*vdd})
Xdm5 mdrv5 m5 vdd 0 drive
Vm4 mdrv4 0 pwl(0.0000n {0*vdd} 5.0000n {0*vdd} 5.0200n {1*vdd} 10.0000n {1*vdd} 10.0200n {0*vdd} 12.5000n {0*vdd} 12.5200n {1*vdd} 15.0000n {1*vdd} 15.0200n {0*vdd})
Xdm4 mdrv4 m4 vdd 0 drive
Vm3 mdrv3 0 pwl(0.0000n {0*vdd} 5.0000n {0*vdd} 5.0200n {1*vdd} 7.5000n {1*vdd} 7.5200n {0*vdd} 12.5000n {0*vdd} 12.5200n {1*vdd} 15.0000n {1*vdd} 15.0200n {0*vdd} 17.5000n {0*vdd} 17.5200n {1*vdd})
Xdm3 mdrv3 m3 vdd 0 drive
Vm2 mdrv2 0 pwl(0.0000n {0*vdd} 5.0000n {0*vdd} 5.0200n {1*vdd} 7.5000n {1*vdd} 7.5200n {0*vdd} 12.5000n {0*vdd} 12.5200n {1*vdd} 15.0000n {1*vdd} 15.0200n {0*vdd} 17.5000n {0*vdd} 17.5200n {1*vdd})
Xdm2 mdrv2 m2 vdd 0 drive
Vm1 mdrv1 0 pwl(0.0000n {0*vdd} 5.0000n {0*vdd} 5.0200n {1*vdd} 7.5000n {1*vdd} 7.5200n {0*vdd} 12.5000n {0*vdd} 12.5200n {1*vdd} 15.0000n {1*vdd} 15.0200n {0*vdd} 17.5000n {0*vdd} 17.5200n {1*vdd})
Xdm1 mdrv1 m1 vdd 0 drive
Vm0 mdrv0 0 pwl(0.0000n {0*vdd} 2.5000n {0*vdd} 2.5200n {1*vdd} 7.5000n {1*vdd} 7.5200n {0*vdd} 12.5000n {0*vdd} 12.5200n {1*vdd} 15.0000n {1*vdd} 15.0200n {0*vdd} 17.5000n {0*vdd} 17.5200n {1*vdd})
Xdm0 mdrv0 m0 vdd 0 drive
Vsel seldrv 0 pulse(0 {vdd} 600p 20p 20p 1.18n 2.4n)
Xdsel seldrv sel vdd 0 drive

* blocks under test
Xpwm in m5 m4 m3 m2 m1 m0 shaped vdd 0 pwm
Xobuf shaped clk_out vdd 0 obuf
Cload clk_out 0 {cload}
Xpwc clk_out sel
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 pwc

* the settling run's integration: trapezoidal, KLU, 4 ps ceiling, from zero
.options method=trap klu
.meas tran last_fall when v(clk_out)='vdd/2' fall=last
.control
set num_threads=1
tran 4p 20n 0 4p uic
.endc
.end
