# Model bench: a false operating point in low power at -40 C

With every block simulated from its extraction, the model bench's comparison run (`benches/model/reference.sp`) lost its low-power points at -40 C and 20 C at tt, level 2, so model_low printed no figure and failed. The operating point there converged only after dynamic gmin stepping had failed, and it held VCORE and VREF near their running values while 6.8 uA flowed from the circuit back into VSUP. Such a state cannot exist, so the running-state check rejected it correctly.

A tighter or looser reltol, a smaller gmin and a smaller abstol all gave the same false point. Walking the temperatures from 27 C down to -40 C, as the trim bench does, cleared 20 C but not -40 C. The trim bench never met the case, because it runs low power only at the best level and at the first level, and at tt the best level is 1.

A 1e12 ohm shunt on every node (`.option rshunt=1e12`) gives the running state at every point, with the supply current of the neighbouring points (6.81 uA at -40 C). The shunts move VREF by about 0.1 mV in low power and 20 uV at full rate, well inside the model rows' 1.5 mV. We take this to mean that the extraction holds a node that the DC solver sees as floating in that state, which we have not yet found.

The plot bench of VREF over temperature (`benches/plots/vref_temp.sp`, 5 C steps) met the same false state at tt in low power at every level, with up to 18 uA flowing back into VSUP, so `make plots` stopped on it. It carries the same shunts.
