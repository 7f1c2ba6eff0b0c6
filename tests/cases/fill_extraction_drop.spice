* Couplings around the 1 % fraction: P-Q just under it on both nets and K-R well under it, so both move;
* P-R just over it on P, the first net, and A-Y just over it on Y, the second, so both stay;
* U-V under it on each of U's two pieces but over it summed, so it stays
.subckt drop P Q R K A Y U V
C1 P 0 98f
C2 Q 0 99f
C3 R 0 500f
C4 P Q 0.9998f
C5 P R 1.0003f
C6 K 0 100f
C7 K R 0.5f
C8 A 0 400f
C9 Y 0 49f
C10 A Y 0.5003f
R1 U U__b 1
C11 U 0 25f
C12 U__b 0 25f
C13 U V 0.3f
C14 U__b V 0.3f
C15 V 0 50f
.ends drop
