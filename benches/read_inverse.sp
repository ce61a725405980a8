Lomtrim power-up read of the inverse pattern
* Every data fuse of the test pattern swapped: 15k and 150 ohm, 30k and 300 ohm.
.param e0=0 e1=1 e2=1 e3=0 e4=0 e5=1 e6=1 e7=0
* FUSES: 150, 15k, 30k, 300, 300, 30k, 15k, 150
xfuse0 fuse0 vssa vssa rsil w=1u l=20.55u
xfuse1 fuse1 vssa vssa rhigh w=1u l=10.04u
xfuse2 fuse2 vssa vssa rhigh w=1u l=20.19u
xfuse3 fuse3 vssa vssa rsil w=1u l=42.40u
xfuse4 fuse4 vssa vssa rsil w=1u l=42.40u
xfuse5 fuse5 vssa vssa rhigh w=1u l=20.19u
xfuse6 fuse6 vssa vssa rhigh w=1u l=10.04u
xfuse7 fuse7 vssa vssa rsil w=1u l=20.55u
.include harness.inc
.param tstop=1.52u
.include word.inc
.end
