* {{title}}
* Plain-deck side of benches/mc_pool.rs, filled from the sampled deck and jobs of `utsig mc`.

{{circuit}}

.control
foreach seed {{seeds}}
  echo sample $seed

  * draw the sample
  setseed $seed
  mc_source
{{reads}}

  * point and transient
{{setup}}
  {{analysis}}
{{measures}}

  destroy all
end

* ngspice -b fails a deck that ran no analysis, which the load-only variant is
quit 0
.endc
.end
