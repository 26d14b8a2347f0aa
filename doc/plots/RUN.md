# Runs behind the plots

The plots of the datasheet were drawn from these runs.

- commit 9c435374ed508199e473d1b5cde1852febfbded3 (Fri Dec 25 05:27:09 2026 +0000)
- run 2026-12-25 05:27 UTC
- config build/h2/plots.toml, blora_core from build/frozen/blora_core.gds (md5 67bf647b4686117852db1a4767216ded)
- runs: signoff sim build/h2/plots.toml BENCH --corner CORNER SETTINGS --samples 0 -j 1, for every line of doc/plots/*.run
- uncommitted: ?? benches/model/
- uncommitted at the end: ?? benches/model/
- plots: `tclsh doc/plots/draw.tcl build/h2/plots/runs doc`

| plot | script | bench and corner |
|---|---|---|
| doc/plot_noise.png | doc/plots/noise.gp | noise_density tt |
| doc/plot_psrr.png | doc/plots/psrr.gp | psrr_sweep tt |
| doc/plot_startup.png | doc/plots/startup.gp | startup_wave tt |
| doc/plot_vref_trim_full.png | doc/plots/vref_trim.gp | vref_temp tt |
| doc/plot_vref_trim_low.png | doc/plots/vref_trim.gp | vref_temp tt |
