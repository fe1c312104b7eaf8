* off-core coil: q of 8 at 2.0 GHz from a fixed series resistance
.subckt coil a b l=1n
L1 a m {l}
R1 m n {2*3.14159265*2e9*l/8}
Vsense n b 0
.ends coil

* coil values, set for the extracted input
.param lgate=13.5n lsrc=0.8n lnotch=4n
