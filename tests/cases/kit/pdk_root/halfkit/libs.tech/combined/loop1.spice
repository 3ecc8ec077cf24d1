* Includes loop2.spice, which includes this file again.
.inc loop2.spice
