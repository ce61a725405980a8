Lomtrim read in a margin mode, with fuses between the thresholds
* Beside both ends of both spreads the pattern holds a weak blown fuse (d2) between the normal and
* the raised threshold and a damaged intact fuse (d5) between the lowered and the normal one. Both
* are rhigh at a fraction of the blown replica, so they follow the corner as the replica does, and
* the fractions of each corner come from its thresholds. The window counts the spread ends alone.
* FUSES: 15k, 300, weak, 30k, 150, damaged, 300, 15k
xfuse0 fuse0 vssa vssa rhigh w=1u l=10.04u
xfuse1 fuse1 vssa vssa rsil w=1u l=42.40u
xfuse2 fuse2 weak_return vssa rhigh w=1u l={weak_fraction*13.53u - 0.11u}
xfuse3 fuse3 vssa vssa rhigh w=1u l=20.19u
xfuse4 fuse4 vssa vssa rsil w=1u l=20.55u
xfuse5 fuse5 vssa vssa rhigh w=1u l={damaged_fraction*13.53u - 0.11u}
xfuse6 fuse6 vssa vssa rsil w=1u l=42.40u
xfuse7 fuse7 vssa vssa rhigh w=1u l=10.04u

* Current of the weak fuse, for the threshold as a resistance
vweak weak_return vssa 0
.save i(vweak)

.include harness.inc

* The normal read at slow with this pattern stopped with a time step too small at 1.447 us, in
* the shift, with the harness's tolerances. Tenfold tighter abstol and vntol ran it through in
* the same CPU time, and so did the Sparse solver (35% more) and a 0.25 ns step limit (13% more).
.option abstol=1e-13 vntol=1e-7
.param tstop=1.52u margin_mode=1 weak_fraction=0.61 damaged_fraction=0.42
.param e0=1 e1=0 e2={margin_mode == 1 ? 0 : 1} e3=1 e4=0 e5={margin_mode == 2 ? 1 : 0} e6=0 e7=1
.param spread2=0 spread5=0
.csparam margin_mode={margin_mode} weak_fraction={weak_fraction}
.include word.inc
.include margin.inc
.end
