* kit inverter chain at the settling run's step ceiling

* At ff (-40 C) ngspice stops this deck with "Timestep too small" after a time point
* is accepted in a non-physical state. No block of the IP is in it.
Vdd vdd 0 {vdd}

.subckt inv a y vdd
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a 0 0 nmos_lvt l=20n nfin=2
.ends inv

.subckt skew a y vdd
Np y a vdd vdd pmos_lvt l=20n nfin=8
Nn y a 0 0 nmos_lvt l=60n nfin=2
.ends skew

* ring clock at 3.6 GHz
Vin in 0 pulse(0 {vdd} 100p 20p 20p 120p 278p)
X1 in a1 vdd inv
X2 a1 a2 vdd inv
C2 a2 0 3f
X3 a2 a3 vdd inv
X4 a3 a4 vdd skew
X5 a4 a5 vdd inv
X6 a5 a6 vdd inv
C6 a6 0 0.1f

.control
set num_threads=1
tran 4p 20n 0 4p
let end_ns = time[length(time) - 1] * 1e9
echo "end_ns = $&end_ns"
.endc
.end
