# OTA1 flicker noise over the noise row

Seen: with the first OTA1 the noise row read 21.09 / 20.35 / 22.86 uVrms at tt / ss_cold / ff_hot
(limit 16). In-band flicker dominated: the pair 8.9 uV a device, the NMOS loads 8.1 each and the
CMFB injectors xm9a/b 4.4 each (in-band `.noise` across C1, 0.5 Hz to 2 kHz).

Cause: gate areas too small for the 2 kHz band, and loads and injectors with too much gm for
their area. Referred to the input, a load's flicker is S_vg3 (gm3/gm1)^2; in strong inversion at a
fixed current that goes as 1/L^2 and does not depend on W, so the loads need length, and width only
buys headroom.

## Attempt 1: large pair, long loads and injectors

Changed: pair 48u/4u (192 um2 a device), loads 27u/12u, injectors 12u/8u, the loads' gate (vbl)
and cmc's nominal level (vbcm) from separate replicas.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise vin_uv | 13.08 | 12.38 | 14.53 |
| ota1_gain dc_gain_db (5 uA ideal bias) | 74.17 | 73.84 | 70.75 |
| settle t_ns | 437.3 | 423.2 | 487.9 |
| stab1 pm_deg / cm_pm_deg | 75.5 / 57.3 | 78.5 / 59.5 | 70.1 / 55.0 |
| ota1_range gain lo / hi (dB) | 72.3 / 75.0 | 72.5 / 75.2 | 67.2 / 70.7 |
| offset vos_mv (mean +- 3 sigma, 40 samples) | -1.17 .. 0.89 | | |

In band at ff_hot: pair 5.85 uV a device, loads 2.50, injectors 1.00, cascodes 0.67 (total 9.1).
Every row met. Short of the plan: in an ideal DC loop (outputs at vcm +- 0.34 V, input common mode
vcmi +- 50 mV) the loads sat 2 mV into triode at ff_hot (Vds - Vdsat, PSP vdss) and the cascodes
had 20-44 mV at ff_hot, 34-58 at ss_cold and 22-46 at tt, against 50 mV. 27u at 12u length puts
vdsat3 at 244 mV hot, and the 1/3-density cascode-bias replica set s3 for a smaller vdsat.

## Attempt 2: wider loads

Changed: loads 72u/12u (9 units of 8u), vbl replica 8u/12u, cascode-bias replica xm14 12u/12u
(2/3 of the loads' density, swept 6u-18u for equal margins hot).

noise 13.13 / 12.39 / 14.66 uV; ota1_gain 73.61 / 73.23 / 72.32 dB. Headroom hot: load +29 mV,
cascode 46-70 mV. Short: OTA1 drew 55.5 uA at tt (budget 55). Out of triode the loads sank their
full 9 x 1.32 uA, so the injectors had 1.6 uA each to supply and their diode xm9 twice that.

## Attempt 3 (kept): replicas retuned

Changed: vbl replica 8.25u (loads at the pair's half plus ~1.1 uA), vbcm replica xm16 2u -> 2.25u
so that cmc = vbcm gives that injection (2u left the outputs 21 mV under vcm at tt, 2.25u 13 mV).

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise vin_uv (band / folded / sampling) | 13.05 (8.24 / 8.36 / 5.69) | 12.31 (8.03 / 7.76 / 5.18) | 14.58 (8.95 / 9.46 / 6.55) |
| ota1_gain dc_gain_db (bias block) | 73.67 | 73.68 | 71.23 |
| settle t_ns | 443.8 | 430.6 | 499.7 |
| stab1 pm_deg phase 1 / 2 | 75.7 / 75.5 | 82.5 / 78.5 | 70.2 / 71.4 |
| stab1 cm_pm_deg phase 1 / 2 | 60.3 / 57.7 | 62.1 / 59.7 | 58.0 / 55.1 |
| ota1_range gain lo / hi (dB) | 71.9 / 74.5 | 71.9 / 74.5 | 68.2 / 72.3 |
| OTA1 supply (uA, bias block) | 54.9 | 43.2 | 77.8 |

offset at tt: vos from -1.08 to 0.84 mV (row 6). In band a device: pair 5.3 / 5.2 / 5.9 uV,
loads 2.2 / 2.2 / 2.3, injectors 0.9, cascodes 0.3-0.4. Headroom, worst over the swing and the input
range (mV above vdss): loads 100 / 145 / 31, cascodes 42 / 52 / 45, pair 130 / 133 / 80, xm7 132 /
82 / 167, xm6 47 / 17 / 40 at the low output (0.26 / 0.20 / 0.31 V).

## What is left

- noise_stretch (12 uV) is missed at tt and ff_hot and is not within reach of OTA1 sizing: at
  ff_hot the pair's flicker alone is 8.3 uV of the 8.95 in band, the sampling term is 6.55 and the
  folded wideband part 9.46 (with xm7's noise removed in a scratch run it is still 8.05). A larger
  pair adds gate capacitance at the virtual ground (~2 pF a side now, beta ~0.5 in phase 2), which
  slows settling and raises the folded part.
- xm6 at the 1.7 FS low output (0.20 V) at ss_cold keeps 17 mV above vdss, and the loads 31 mV
  hot: xm6's w/l trades the loads' room under vgs6 hot against swing cold, unchanged here.
- The common-mode loop is slower than before (cm_pm 55 deg at ff_hot, from 84): the injectors'
  long gates put 384 um2 of gate, ~4 pF, on dcm.
