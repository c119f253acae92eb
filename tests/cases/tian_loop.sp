* Known loops for the Tian includes of the stability bench
* Each loop is an inverting gain of 1000 with poles at 159.15 Hz (1 Mohm, 1 nF) and
* 159.15 kHz (1 kohm, 1 nF), loaded by 1 Mohm at the probe. The differential loop opens at
* the probe pair vfp/vfn, the single-ended one at vc with its injection ic, and the same
* single-ended loop behind three high-pass sections at vw.
.subckt loops vdd vss
Ep ap 0 vol='-1000*v(fbp)'
En an 0 vol='-1000*v(fbn)'
Rp ap op 1meg
Cp op 0 1n
Rn an on 1meg
Cn on 0 1n
Ep2 bp 0 op 0 1
En2 bn 0 on 0 1
Rp2 bp outp 1k
Cp2 outp 0 1n
Rn2 bn outn 1k
Cn2 outn 0 1n
Vfp fbp outp dc 0 ac 0
Vfn fbn outn dc 0 ac 0
Ifp vss fbp dc 0 ac 0
Ifn vss fbn dc 0 ac 0
Rlp fbp 0 1meg
Rln fbn 0 1meg

Ec ac 0 vol='-1000*v(fbc)'
Rc ac oc 1meg
Cc oc 0 1n
Ec2 bc 0 oc 0 1
Rc2 bc outc 1k
Cc2 outc 0 1n
Vc fbc outc dc 0 ac 0
Ic vss fbc dc 0 ac 0
Rlc fbc 0 1meg

* the single-ended loop again behind three buffered high-pass sections (1 uF, 1 Mohm), so the
* phase at the lowest frequency starts a whole turn away from where it ends
Ew aw 0 vol='-1000*v(fbw)'
C1w aw h1w 1u
R1w h1w 0 1meg
E1w b1w 0 h1w 0 1
C2w b1w h2w 1u
R2w h2w 0 1meg
E2w b2w 0 h2w 0 1
C3w b2w h3w 1u
R3w h3w 0 1meg
E3w b3w 0 h3w 0 1
Rw b3w ow 1meg
Cw ow 0 1n
Ew2 bw 0 ow 0 1
Rw2 bw outw 1k
Cw2 outw 0 1n
Vw fbw outw dc 0 ac 0
Iw vss fbw dc 0 ac 0
Rlw fbw 0 1meg
.ends loops

Xdut vdd 0 loops
Vdd vdd 0 1
.control
op
set probe_p = vfp probe_n = vfn inject_p = ifp inject_n = ifn node_p = fbp node_n = fbn figure = pm_pair_deg
.include tian_pair.inc
set probe_p = vc inject_p = ic node_p = fbc figure = pm_single_deg
.include tian_single.inc
set probe_p = vw inject_p = iw node_p = fbw figure = pm_turned_deg
.include tian_single.inc
.endc
.end
