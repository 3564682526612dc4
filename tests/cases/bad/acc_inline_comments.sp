* inline comments: ';' anywhere, '$' where it starts a word
.subckt cmt a b c ; the pins
R1 a m 100 ; to the middle
R2 m b 200 $ to b
R3 m c 300;tight
C1 m 0 10f $ middle
C2 b 0 20f;
C3 c 0 5f ; C9 c 0 1p
.ends cmt
