* SUPPLY SOURCE IMPEDANCE
RSUP vdds vdd 10

* PINS
* static pins follow the supply through 1 kohm, as from a pad driver on VDD
BEN en_drv 0 V = v(vdds) * v(enw)
BMODE mode_drv 0 V = v(vdds) * v(modew)
BT0 trim0_drv 0 V = v(vdds) * ({level} > 0.5 ? 1 : 0)
BT1 trim1_drv 0 V = v(vdds) * ({level} > 1.5 ? 1 : 0)
BT2 trim2_drv 0 V = v(vdds) * ({level} > 2.5 ? 1 : 0)
BT3 trim3_drv 0 V = v(vdds) * ({level} > 3.5 ? 1 : 0)
BT4 trim4_drv 0 V = v(vdds) * ({level} > 4.5 ? 1 : 0)
BT5 trim5_drv 0 V = v(vdds) * ({level} > 5.5 ? 1 : 0)
REN en_drv en 1k
RMODE mode_drv mode 1k
RT0 trim0_drv trim0 1k
RT1 trim1_drv trim1 1k
RT2 trim2_drv trim2 1k
RT3 trim3_drv trim3 1k
RT4 trim4_drv trim4 1k
RT5 trim5_drv trim5 1k

* ADC LOAD
CLOAD vref 0 100p

* RUNNING-STATE FLOORS
* half of the typical supply current at tt and 3.3 V in each mode (26.33 and 7.67 uA)
* a point below its floor is not the running state
VIQFULL iq_floor_full 0 13.16e-6
VIQLOW iq_floor_low 0 3.84e-6
