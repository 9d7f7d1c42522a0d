* Ideal amplifier: full gain 17.5 dB, so the 1 dB window sets both edges (0.56 V and 1.23 V); the gain falls 20 dB/V below 0.61 V and 10 dB/V above 1.13 V of input common mode
.subckt thovra inp inn outp outn g0 g1 g2 g3 iref vdd vss
bcode n vss v = (v(g0, vss) > 0.9) + 2 * (v(g1, vss) > 0.9) + 4 * (v(g2, vss) > 0.9) + 8 * (v(g3, vss) > 0.9)
rcode n vss 1meg
bdiff b vss v = 7.5 / 15 * v(n, vss) * v(inp, inn) * pow(10, -(20 * max(0, 0.61 - v(cm, vss)) + 10 * max(0, v(cm, vss) - 1.13)) / 20)
bcm cm vss v = (v(inp, vss) + v(inn, vss)) / 2
rb b vss 1meg
eoutp outp mid b vss 0.5
eoutn outn mid b vss -0.5
vmid mid vss 1.6
riref iref vss 10k
.ends thovra
