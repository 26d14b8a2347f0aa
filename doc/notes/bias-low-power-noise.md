# Output noise in low power

The noise bench now also runs .noise in low power, from its own operating point. From 10 Hz to 100 kHz the buffered output carries about twice the full-rate noise, well above the 60 uVrms noise goal, which names no mode. The project row noise_low holds that goal at tt as a stretch row, beside the full-rate one.

| corner | full rate (uVrms) | low power (uVrms) |
|---|---|---|
| tt | 44.5 | 90.3 |
| ss_cold | 39.2 | 71.7 |
| ff_hot | 55.6 | 119.6 |

Figures from `signoff sim signoff/blora.toml noise --corner CORNER` with every block from its extraction.

At tt we split the two spectra into bands in a scratch copy of the run:

| band | full rate (uVrms) | low power (uVrms) |
|---|---|---|
| 10 Hz to 1 kHz | 15.9 | 19.0 |
| 1 to 10 kHz | 18.0 | 29.3 |
| 10 to 100 kHz | 37.5 | 83.4 |

Below 1 kHz the two modes differ by only 15 to 20%, because the flicker part of a weak-inversion device's current noise is a fixed share of its current and so moves VREF the same in both modes. Above that the low-power density rises to a hump of 0.32 uV/rtHz near 50 kHz, 2.7 times the full-rate density there. White noise grows when every current falls by four. The hump sits near the buffer's low-power unity-gain frequency (56 kHz at tt, loop bench), while at full rate that frequency lies above the band at 223 kHz, which suggests that the buffer's loop lifts the noise near crossover. We have not yet split the hump by device.

No fix is built. Meeting 60 uVrms in low power needs the 10 to 100 kHz band cut from 83 to below 49 uVrms. The likely paths are a buffer whose low-power crossover lies above 100 kHz with more phase margin, or a larger share of the quartered current in the noise-setting devices. Either costs low-power supply current, which has 0.8 uA of margin at tt.
