"""Bench drivers shared by more than one bench."""

# The converter's input as the output buffer drives it: a 200 ohm source through two kit
# inverters (16/8 then 40/20 fins) onto the output load, from a pulse at node src to node ck.
CONVERTER_DRIVER = """Rsrc src ck1 200
Nd1p ck2 ck1 vdd vdd pmos_lvt l=20n nfin=16
Nd1n ck2 ck1 0 0 nmos_lvt l=20n nfin=8
Nd2p ck ck2 vdd vdd pmos_lvt l=20n nfin=40
Nd2n ck ck2 0 0 nmos_lvt l=20n nfin=20
Cw1 ck1 0 {cwire}
Cw2 ck2 0 {cwire}
Cload ck 0 {cload}"""
