* a subckt with no element at all
.subckt n a b
* nothing here
.ends n
