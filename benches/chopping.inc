* Chopped set-up: rst high at power-on, released on the first clk edge, 20 cycles to settle
* rst falls a quarter period before that edge (t_release), in the clock's low half, as an
* asynchronous reset released well clear of an edge would. Falling on the edge, it raced the
* synchroniser's first flop, and the solver's step decided whether that flop took it there or
* one period later.
.param period=100u t_release=50u clock_start={t_release} t_rst={t_release - period / 4}
.param t_open={t_release + 20 * period} t_close={t_open + 50 * period}
.csparam check_from={t_release + 3 * period}
* KLU solves these chopped runs about a quarter faster than the default solver, and agreed
* with it to a few nV at the output. It breaks .noise, which only the frozen benches run.
.option klu
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
.include clock.inc
Vrst rst 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst + edge} 0)
Vrange range 0 {range_level}

* The common-mode loops had a second, false solution with the cmfb tails below ground, so the
* power-on .op is pointed at the real one. The drawn core is simulated from its extracted
* netlist, whose inner nets have other names, so only nets outside it are named.
.nodeset v(xdut.xp)={vdd / 2} v(xdut.xn)={vdd / 2}
+ v(xdut.xcmfb2.tail_p)=0.4 v(xdut.xcmfb2.tail_n)=0.4
