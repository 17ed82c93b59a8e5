* Accelerometer sensor model

* The rotor drives C+ to sp and C- to sn; C+- = C0 (1 +- imbalance/2) +- S a/2.
* Acceleration arrives on node acc in g (1 V = 1 g) and moves S/2 = 100 aF a side per g,
* as the charge of a fixed 100 aF capacitor driven by a times the rotor voltage.
.subckt wenlock_sensor rotor sp sn acc imbalance=0
.param c0=144.96f
.param half_sense=100a
cplus rotor sp {c0*(1+imbalance/2)}
cminus rotor sn {c0*(1-imbalance/2)}
bplus accp 0 v=v(acc)*v(rotor)
bminus accn 0 v=-v(acc)*v(rotor)
caccp accp sp {half_sense}
caccn accn sn {half_sense}
.ends wenlock_sensor
