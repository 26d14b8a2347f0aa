# Runs behind the plots

The plots of the datasheet were drawn from these runs.

- commit b1abd6df88173c6d42e28ddb189e1c233877c4b0 (Fri Dec 25 07:25:11 2026 +0000)
- run 2026-12-25 07:25 UTC
- config benches/plots.toml, blora_core from build/gds/blora_core.gds (md5 53d58ddb71f9384db00f5b952f0a3e68)
- runs: signoff sim benches/plots.toml BENCH --corner CORNER SETTINGS --samples 0 -j 1, for every line of doc/plots/*.run
- plots: `tclsh doc/plots/draw.tcl build/plots/runs doc`

| plot | script | bench and corner |
|---|---|---|
| doc/plot_noise.png | doc/plots/noise.gp | noise_density tt |
| doc/plot_psrr.png | doc/plots/psrr.gp | psrr_sweep tt |
| doc/plot_startup.png | doc/plots/startup.gp | startup_wave tt |
| doc/plot_vref_trim_full.png | doc/plots/vref_trim.gp | vref_temp tt |
| doc/plot_vref_trim_low.png | doc/plots/vref_trim.gp | vref_temp tt |
