* Included whole by section good: reads sub/b.spice and section inner of sub/c.spice.
.include sub/b.spice
.lib "sub/c.spice" inner
* A section definition inside an included file is not read unless asked for.
.lib unused
.include missing.spice
.endl unused
