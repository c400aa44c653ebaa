* Series coil, lumped model

* The coil sits off the drawn core, so it is an ideal inductor with the series
* resistance that gives Q = 8 at the centre frequency fc.
.subckt coil P N l=15n fc=180e6
L1 P mid {l}
R1 mid N {2*3.14159265*fc*l/8}
.ends coil
