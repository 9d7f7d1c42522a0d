* Ideal amplifier: 0.1 V tanh limit at the input, gain 0.5 N, 0.3 V tanh limit at the output
.subckt thovra inp inn outp outn g0 g1 g2 g3 iref vdd vss
bcode n vss v = (v(g0, vss) > 0.9) + 2 * (v(g1, vss) > 0.9) + 4 * (v(g2, vss) > 0.9) + 8 * (v(g3, vss) > 0.9)
rcode n vss 1meg
blimit a vss v = 0.1 * tanh(v(inp, inn) / 0.1)
bgain b vss v = 0.3 * tanh(0.5 * v(n, vss) * v(a, vss) / 0.3)
ra a vss 1meg
rb b vss 1meg
eoutp outp cm b vss 0.5
eoutn outn cm b vss -0.5
vcm cm vss 1.6
riref iref vss 10k
.ends thovra
