* Test pattern: 15k, 150, 300, 30k, 30k, 300, 150, 15k (both ends of both spreads, each twice).
* d0 is blown, unlike the chain's serial input (DR-1).
.param e0=1 e1=0 e2=0 e3=1 e4=1 e5=0 e6=0 e7=1
xfuse0 fuse0 vssa vssa rhigh w=1u l=10.04u
xfuse1 fuse1 vssa vssa rsil w=1u l=20.55u
xfuse2 fuse2 vssa vssa rsil w=1u l=42.40u
xfuse3 fuse3 vssa vssa rhigh w=1u l=20.19u
xfuse4 fuse4 vssa vssa rhigh w=1u l=20.19u
xfuse5 fuse5 vssa vssa rsil w=1u l=42.40u
xfuse6 fuse6 vssa vssa rsil w=1u l=20.55u
xfuse7 fuse7 vssa vssa rhigh w=1u l=10.04u
