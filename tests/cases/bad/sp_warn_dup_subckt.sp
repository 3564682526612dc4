* subckt n twice (N folds to n): the first is read, with a warning naming both lines
.subckt n a b
R1 a m 100
R2 m b 200
C1 m 0 10f
C2 b 0 20f
.ends n
.subckt N a b
R1 a b 1
C1 b 0 1f
.ends N
