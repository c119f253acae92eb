* loop gain of a differential loop opened by the probe pair $probe_p/$probe_n at the load
* nodes $node_p/$node_n, printed as the phase margin $figure
* Braces end each variable's name: ngspice would read $name[...] as an index into $name.
* voltage injection: the node voltage and the probe current, kept in that plot
alter @v.xdut.{$probe_p}[acmag] = 1
alter @v.xdut.{$probe_n}[acmag] = 1
alter @v.xdut.{$probe_n}[acphase] = 180
ac dec 10 10u 100meg
let node_v = (v(xdut.$node_p) - v(xdut.$node_n)) / 2
let probe_v = (i(v.xdut.$probe_p) - i(v.xdut.$probe_n)) / 2
set plot_voltage = $curplot
alter @v.xdut.{$probe_p}[acmag] = 0
alter @v.xdut.{$probe_n}[acmag] = 0
* current injection
alter @i.xdut.{$inject_p}[acmag] = 1
alter @i.xdut.{$inject_n}[acmag] = 1
alter @i.xdut.{$inject_n}[acphase] = 180
ac dec 10 10u 100meg
alter @i.xdut.{$inject_p}[acmag] = 0
alter @i.xdut.{$inject_n}[acmag] = 0
let node_i = (v(xdut.$node_p) - v(xdut.$node_n)) / 2
let probe_i = (i(v.xdut.$probe_p) - i(v.xdut.$probe_n)) / 2
let node_v = {$plot_voltage}.node_v
let probe_v = {$plot_voltage}.probe_v
.include tian_margin.inc
