.subckt blk a b
R1 a b 1k
.ends blk
