* truncated in the .subckt line itself: a name and no pins
.subckt n