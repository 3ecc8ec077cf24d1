* Section inner includes b.spice relative to this folder (sub/), the same file as a.spice's.
.lib inner
.INCLUDE b.spice
.endl inner
