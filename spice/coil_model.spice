* Coil model

* Reader coil, series-tuned, Q 15 with the 10 ohm driver. Tag coil, Q 25,
* parallel-tuned by ctune together with the IP's own input capacitance.
* ctune defaults to the 344 pF with which every bench tunes the tag.
.subckt coil_model drive reader coil_a coil_b params: kc=0.035 ctune=344p
rdrive drive n1 10
c1 n1 reader 1.62114n
l1 reader n2 1m
r1 n2 0 42.36
l2 coil_a n3 4.7m
r2 n3 coil_b 147.6
c2 coil_a coil_b {ctune}
k12 l1 l2 {kc}
.ends coil_model
