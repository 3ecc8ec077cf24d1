* Includes loop1.spice, which includes this file again.
.inc loop1.spice
