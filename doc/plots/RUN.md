# Runs behind the plots

The plots of the datasheet were drawn from these runs.

- commit 9f9af2ade2d07ea7451e7fef41645822151e7064 (Fri Dec 25 18:37:02 2026 +0000)
- run 2026-12-25 19:01 UTC
- config benches/plots.toml, blora_ctrl from build/gds/blora_ctrl.gds (md5 ad25447ac610292b2f40830ef62b738d)
- config benches/plots.toml, blora_startup from build/gds/blora_startup.gds (md5 10b9a995e1f8f61d0aec8d45c393f7b1)
- config benches/plots.toml, blora_bias from build/gds/blora_bias.gds (md5 1ae62c446c2962b8ed7cfcca47bb05e2)
- config benches/plots.toml, blora_ota from build/gds/blora_ota.gds (md5 ee93a9bbb0579afe3f14af0c64cc2070)
- config benches/plots.toml, blora_core from build/gds/blora_core.gds (md5 19a6bab0f77471d2bf8e9c5559949add)
- config benches/plots.toml, blora_buffer from build/gds/blora_buffer.gds (md5 02f5d5c5b01c83a8f12e2809633176da)
- runs: signoff sim benches/plots.toml BENCH --corner CORNER SETTINGS --samples 0 -j 1, for every line of doc/plots/*.run
- plots: `tclsh doc/plots/draw.tcl build/plots/runs doc`

| plot | script | bench and corner |
|---|---|---|
| doc/plot_noise.png | doc/plots/noise.gp | noise_density tt |
| doc/plot_psrr.png | doc/plots/psrr.gp | psrr_sweep tt |
| doc/plot_startup.png | doc/plots/startup.gp | startup_wave tt |
| doc/plot_vref_trim_full.png | doc/plots/vref_trim.gp | vref_temp tt |
| doc/plot_vref_trim_low.png | doc/plots/vref_trim.gp | vref_temp tt |
