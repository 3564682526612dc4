* SPICE folds case: N1 is n1, pin B is b, C is c; .SUBCKT/.ENDS in capitals; -driver a finds pin A
.SUBCKT Fold A b C
R1 a N1 100
R2 n1 B 200
R3 N1 c 300
C1 N1 0 10f
C2 b 0 20f
C3 C 0 5f
.ENDS Fold
