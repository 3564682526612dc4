* a testbench around the subckt: options, a source, an instance, a load; then .end and a comment
.temp 27
.param rl=1k
Vtb tin 0 DC 0
Rtb tin tdrv 50
.subckt tbnet drv s1 s2
R1 drv m 100
R2 m s1 200
R3 m s2 300
C1 m 0 10f
C2 s1 0 20f
C3 s2 0 5f
.ends tbnet
Xdut tdrv t1 t2 tbnet
Cl1 t1 0 1f
.end
* after .end
