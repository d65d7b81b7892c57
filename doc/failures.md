# Design failures

## Trim centred at code 0
The first whole amplifier trimmed to code 0 at tt_27 (6.74 dB, 11.5 dB at code 15) and could not reach 7.75 dB at ff_85, where code 0 still gave 8.52 dB (trim row, signoff run). The IG unit copied the reference PMOS one to one, about 38 µA, so the cells ran near 4 mA at code 0 instead of at code 5. The IG and IC units were scaled to 0.6 of the reference device (24/0.5 and 9.6/0.5). The next run trimmed to codes 5, 11 and 1 at tt_27, ss_m40 and ff_85, with S21 at 2 GHz of 6.97, 7.12 and 6.82 dB.

## Inductive kick at PD entry
RF_OUT rises 59 to 62 mV above VDD when PD is asserted (schematic, signoff run, limit 50 mV). In PD the DAC legs open at once, so IG stops and the replica itself discharges VGB in about 40 ns, faster than the limited pull-down in da_core, and the 100 nH choke drives the cells' current step into RF_OUT. The VGB pull-down was already cut to about 0.12 mA, which took the figure from 166 mV to about 100 mV on a stand-in bias chain. A scratch run with IG fading over about 150 ns gave 20 mV, so the fix is a slow release of VBP or of the IG legs in PD. This row is still open.

## Triode replica with a low VCAS
The plan set VCAS near 1.05 V. With the 160 µm cell at about 4 mA, VGS is about 0.85 V and the top device's body effect is large, so 1.05 V leaves the bottom device in triode. The cascode stack was sized for about 1.2 V at tt_27, and `make headroom` shows at least 157 mV of VDS − VDSAT on every cell, replica and stack device at tt_27 over codes 0 to 15.
