* Ideal amplifier: gain 0.5 N, output offset (2 - 0.4 N) mV, outp - outn
.subckt thovra inp inn outp outn g0 g1 g2 g3 iref vdd vss
bcode n vss v = (v(g0, vss) > 0.9) + 2 * (v(g1, vss) > 0.9) + 4 * (v(g2, vss) > 0.9) + 8 * (v(g3, vss) > 0.9)
rcode n vss 1meg
bdiff b vss v = 0.5 * v(n, vss) * v(inp, inn) + 1e-3 * (2 - 0.4 * v(n, vss))
rb b vss 1meg
eoutp outp cm b vss 0.5
eoutn outn cm b vss -0.5
vcm cm vss 1.6
riref iref vss 10k
.ends thovra
