* An asymmetric RC tree with hand-computed moments (hand values: T_a = 11.5 ps, T_b = 4.0 ps,
* m2_a = 120.5 ps^2, m2_b = 30.5 ps^2 from an ideal step at root).
.subckt asym_tree root a b
R0 root n1 100
C1 n1 0 10f
Ra n1 a 0.4k ; branch to the far sink
Ca a 0 20f
Rb n1 b 100 $ branch to the near sink
Cb b 0
+ 5f
.ends asym_tree
