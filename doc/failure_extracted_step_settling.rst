Code-step settling on the extracted core
========================================

On the extracted tracking-load core the function bench stopped at three corners with "the
common mode still moves at code 8" (code 4 at slow_cold), and the step_gain bench at typical and
slow_hot with "the gain of code 7 moves 0.021 dB (0.027 dB) between the periods before the next
step" (``signoff sim signoff/thovra.toml function --corner typical,slow_cold,slow_hot,fast_hot``,
build/run/fn4, and build/run/x4). Both benches held each code for 400 ns, which was enough on the
schematic.

Cause
-----

The code-step glitch is larger on the extracted core (275 mV against 162 mV at typical), and
the common mode recovers from it for longer than the 190 ns before the function bench's window.
The steps that turn segments both on and off (3 to 4, 7 to 8) are the slowest.

Fix
---

Both benches hold each code for 600 ns. The function bench then reads 0.5932 dB and 3.36 mV at
typical, 0.5893 dB and 4.84 mV at slow_cold and 0.5938 dB and 2.17 mV at fast_hot
(build/run/fn600), and the step_gain bench gives 2.04 dB at typical and 2.26 dB at slow_hot
(build/run/sg600), both extracted. The settling checks of the post scripts are unchanged.
