* Leaf file.
.param b_param=2
