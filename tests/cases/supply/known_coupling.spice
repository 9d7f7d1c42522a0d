* Ideal amplifier: gain 0.5 N; vdd reaches outp with 0.02 and outn with 0.01 at every code
.subckt thovra inp inn outp outn g0 g1 g2 g3 iref vdd vss
bcode n vss v = (v(g0, vss) > 0.9) + 2 * (v(g1, vss) > 0.9) + 4 * (v(g2, vss) > 0.9) + 8 * (v(g3, vss) > 0.9)
rcode n vss 1meg
bdiff b vss v = 0.5 * v(n, vss) * v(inp, inn)
rb b vss 1meg
boutp outp vss v = 1.6 + 0.5 * v(b, vss) + 0.02 * (v(vdd, vss) - 1.8)
boutn outn vss v = 1.6 - 0.5 * v(b, vss) + 0.01 * (v(vdd, vss) - 1.8)
riref iref vss 10k
.ends thovra
