* two segments a chain, hand-written
.subckt other a b
C1 pm1 vss 9f
.ends other
.subckt pr_core vdd vss vref pm1 pm2 pg1 pg2 nm1 nm2 ng1 ng2 pn1
C0 pm1 pg1 4.5f
C1 pm1 vss 0.3f
C2 vdd pm1 0.2f
C3 pm1 vref 10a
C4 pm1 pm2 0.1f
C5 nm2 pm1 0.05f
C6 pm1 ng1 0.04f
C7 pm1 pn1 0.07f
Cw8 pm1 pm1 1f
C9 pm2 pg2
+ 3e-15
C10 pm2 a_12_34# 0.001p $ **FLOATING
.ends pr_core
