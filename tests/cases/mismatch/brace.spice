* A value whose brace is never closed
.param tiny_fine = 1.0
.param tiny_broken = {1.0+2.0*tiny_fine
.param tiny_after = 2.0
