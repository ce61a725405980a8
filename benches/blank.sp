Lomtrim power-up read of a blank bank
* Every data fuse intact at 150 ohm, the case that draws the most current through the strong devices.
.param e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0
xfuse0 fuse0 vssa vssa rsil w=1u l=20.55u
xfuse1 fuse1 vssa vssa rsil w=1u l=20.55u
xfuse2 fuse2 vssa vssa rsil w=1u l=20.55u
xfuse3 fuse3 vssa vssa rsil w=1u l=20.55u
xfuse4 fuse4 vssa vssa rsil w=1u l=20.55u
xfuse5 fuse5 vssa vssa rsil w=1u l=20.55u
xfuse6 fuse6 vssa vssa rsil w=1u l=20.55u
xfuse7 fuse7 vssa vssa rsil w=1u l=20.55u
.include harness.inc
.param tstop=1.52u
.include word.inc
.end
