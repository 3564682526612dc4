* the file holds another subckt with devices the reader does not model; -net rc skips it
.subckt other x y
L1 x y 1n
D1 x y dmod
.ends other
.subckt rc a b c
R1 a m 100
R2 m b 200
R3 m c 300
C1 m 0 10f
C2 b 0 20f
C3 c 0 5f
.ends rc
