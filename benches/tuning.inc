* tuning inputs through the bench's 1 kohm

.param vtune_set=0.56
.param vppm_set=0.54
VVTUNE vtune_src 0 {vtune_set}
RVTUNE vtune_src vtune 1k
VVPPM vppm_src 0 {vppm_set}
RVPPM vppm_src vppm 1k
