* loop gain of a single-ended loop opened by the probe $probe_p at the load node $node_p,
* printed as the phase margin $figure
* Braces end each variable's name: ngspice would read $name[...] as an index into $name.
* voltage injection: the node voltage and the probe current, kept in that plot
alter @v.xdut.{$probe_p}[acmag] = 1
ac dec 10 10u 100meg
let node_v = v(xdut.$node_p)
let probe_v = i(v.xdut.$probe_p)
set plot_voltage = $curplot
alter @v.xdut.{$probe_p}[acmag] = 0
* current injection
alter @i.xdut.{$inject_p}[acmag] = 1
ac dec 10 10u 100meg
alter @i.xdut.{$inject_p}[acmag] = 0
let node_i = v(xdut.$node_p)
let probe_i = i(v.xdut.$probe_p)
let node_v = {$plot_voltage}.node_v
let probe_v = {$plot_voltage}.probe_v
.include tian_margin.inc
