# Runs behind the plots

The plots of the datasheet were drawn from these runs.

- commit 9bddd613254c1fbb4594152a89966fef3f738374 (Fri Dec 25 13:25:31 2026 +0000)
- run 2026-12-25 13:46 UTC
- config benches/plots.toml, blora_ctrl from build/gds/blora_ctrl.gds (md5 8c679f5d1c572d4d49fee8f82246e1c4)
- config benches/plots.toml, blora_startup from build/gds/blora_startup.gds (md5 cdd258786b1e9826adf6661e8c2d3b3c)
- config benches/plots.toml, blora_bias from build/gds/blora_bias.gds (md5 9e407dc13e33273f3d257b48f6f51196)
- config benches/plots.toml, blora_ota from build/gds/blora_ota.gds (md5 76ef22603637050757569ba60e2ec103)
- config benches/plots.toml, blora_core from build/gds/blora_core.gds (md5 ed4d36f0390fa592409b04a4f9f90458)
- config benches/plots.toml, blora_buffer from build/gds/blora_buffer.gds (md5 6ba0692be86ac0182ffb04aabac93614)
- runs: signoff sim benches/plots.toml BENCH --corner CORNER SETTINGS --samples 0 -j 1, for every line of doc/plots/*.run
- rerun: vref_temp at tt, ss_cold and ff_hot at commit 743f4e2, 2026-12-25 14:14 UTC, after the node shunts were added to benches/plots/vref_temp.sp
- plots: `tclsh doc/plots/draw.tcl build/plots/runs doc`

| plot | script | bench and corner |
|---|---|---|
| doc/plot_noise.png | doc/plots/noise.gp | noise_density tt |
| doc/plot_psrr.png | doc/plots/psrr.gp | psrr_sweep tt |
| doc/plot_startup.png | doc/plots/startup.gp | startup_wave tt |
| doc/plot_vref_trim_full.png | doc/plots/vref_trim.gp | vref_temp tt |
| doc/plot_vref_trim_low.png | doc/plots/vref_trim.gp | vref_temp tt |
