* loop gain of a single-ended loop opened by the probe $probe_p at the load node $node_p,
* printed as the phase margin $figure
ac dec 10 10u 100meg
alter @v.xdut.$probe_p[acmag] = 1
ac dec 10 10u 100meg
set plot_voltage = $curplot
alter @v.xdut.$probe_p[acmag] = 0
alter @i.xdut.$inject_p[acmag] = 1
ac dec 10 10u 100meg
alter @i.xdut.$inject_p[acmag] = 0
let node_v = {$plot_voltage}.v(xdut.$node_p)
let probe_v = {$plot_voltage}.i(v.xdut.$probe_p)
let node_i = v(xdut.$node_p)
let probe_i = i(v.xdut.$probe_p)
.include tian_margin.inc
