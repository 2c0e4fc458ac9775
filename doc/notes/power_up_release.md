# Gate release during a supply ramp

A host may power the amplifier up with EN already high and RST low. The internal reset is RST or not EN or not bias-ready, so the gates stay in reset until bias-ready rises, and the release must then find the supply, the reference and vfg up. Without the supply detector of akagate_bias nothing tied bias-ready to the supply. EN follows the supply, HOLD falls early in the ramp, and the ready timer, whose current and inverters scale with VDD, runs to its end in subthreshold. The gates were then reset to a vfg that had not yet followed REF and released at 0.29 V of a 1 ms ramp at fast, and no reset followed. The buffers kept that charge and settled at a shifted operating point with too little gain.

The powerup bench shows the case: VDD, REF (VDD/2 through 100 ohm) and the bridge ramp from 0 V, EN is tied to VDD and RST to VSS through 500 ohm, and the gain comes from the settled outputs of two runs at +15 mV and -15 mV, 18 us to 20 us after the ramp. Without the detector (`signoff sim signoff/akagate.toml powerup --corner fast`, and `make power-up-slow-ramp` for 10 ms):

| Case | Release | Gain |
|---|---|---|
| fast, 1 ms, 0.25 V common mode | 0.288 V | 25.557 dB |
| fast, 1 ms, VDD/2 | 0.288 V | 25.894 dB |
| ff, 1.08 V, 85 C, 1 ms, 0.25 V | 0.278 V | 25.443 dB |
| ff, 1.08 V, 85 C, 1 ms, VDD/2 | 0.278 V | 25.840 dB |
| fast, 10 ms, VDD/2 | 0.219 V | 25.008 dB |

The startup bench did not show it, because it holds RST high and judges only the bias current, and the slow ramp ran on akagate_bias alone.

## Fix

The supply detector discharges the timer capacitor until VDD passes about two PMOS diode drops at the reference current (akagate_bias.md), so bias-ready rises a full timer after that point, with the reference running and vfg following REF. The point lies below the lowest supply, so the gates are released while VDD is still ramping. With it the same cases give (rows power_up_gain and power_up_gain_low_supply, and the make target):

| Case | Release | Gain |
|---|---|---|
| fast, 1 ms, 0.25 V common mode | 0.642 V | 25.921 dB |
| fast, 1 ms, VDD/2 | 0.642 V | 25.948 dB |
| ff, 1.08 V, 85 C, 1 ms, 0.25 V | 0.641 V | 25.914 dB |
| ff, 1.08 V, 85 C, 1 ms, VDD/2 | 0.641 V | 25.935 dB |
| fast, 10 ms, 0.25 V | 0.640 V | 25.794 dB |
| fast, 10 ms, VDD/2 | 0.640 V | 25.905 dB |
| fast, 100 us, 0.25 V | 0.657 V | 25.935 dB |

At the fast process and 85 C the release comes early in the ramp, and the gates then hold their charge while the supply rises to its end. After a 1 ms ramp the gain is within 0.01 dB of the gain bench's at the same corner and common mode (25.918 dB at 0.25 V, 25.951 dB at VDD/2). After a 10 ms ramp the gates are held for about 5 ms before the reading, gate tunnelling at 85 C moves them, and the gain at 0.25 V common mode falls to 25.794 dB, 0.094 dB inside the limit. A 100 ns RST pulse 1 us after the end of that ramp restores 25.917 dB (a scratch copy of the make target's deck with RST driven by a pulse in place of its tie to VSS). The slower the ramp, the longer the hold and the lower the gain: a 30 ms ramp at fast gives a gain below the limit at 0.25 V common mode (the powerup bench with t_ramp=30m; no make target runs it). No detector threshold below 1.08 V can know where a slow ramp will end, so the datasheet makes it a condition of use: with EN high during a VDD ramp slower than 10 ms, the host pulses RST high, or EN low, for at least 100 ns once VDD is within its operating range and before a reading.

Outside CI the same bench gave 25.950 dB to 25.967 dB at tt and 25.954 dB to 25.965 dB at slow over 0.25 V, VDD/2 and 0.8 V common mode, and 25.927 dB to 25.956 dB with 1 ms ramps to 1.08 V at 85 C on the tt and ss models (`--corner tt` and `--corner slow` with `--at vcm=0.25,0.6,0.8` or `0.25,0.54,0.8`). Ten mismatch samples gave 25.895 dB to 25.966 dB at fast (0.25 V), and nine of ten gave 25.959 dB to 25.978 dB at slow (VDD/2), with the releases of akagate_bias.md (`--samples 10`). The tenth sample at slow stopped with a time step too small at its release in the second run (see Time steps).

## Attempts

A comparator of REF against the reference was tried first: a PMOS from VDD with its gate on a tap of the vfg divider (0.9 REF), against a mirror of the reference current. Its threshold sat at 0.84 V to 1.03 V over seven process and temperature points (ss, tt and ff at -40 C and 85 C, and tt at 27 C), too near 1.08 V at ss and 85 C. Its lower variants also said "up" at about 0.5 V at tt and ss, 85 C, where the reference itself is starved and the comparison means nothing, and stayed there. A bare diode-stack detector (one PMOS diode on a fixed weak holder) has no such state, but its threshold fell from 0.98 V at ss, -40 C to 0.55 V at ff, 85 C. The detector as built adds the reference-current holder to the diode stack, which lifts the hot end, and a stacked first inverter, which cuts its crowbar current. A weak-PMOS first inverter for the same purpose moved the threshold at ff, 85 C down to 0.39 V and 0.47 V in two sizings and was not kept.

With a first inverter of 0.5 um devices the detector released the gates at 0.709 V at fast and 0.944 V at slow, but its threshold varied with mismatch by 41 mV (slow) and 69 mV (fast) standard deviation over 20 samples, and 10 samples of the powerup bench at slow released between 0.947 V and 1.028 V, too near 1.08 V. 2 um devices bring that to 20 mV and 54 mV, and 4 um devices to 13 mV and 36 mV, each at the cost of an earlier release at fast (0.642 V and 0.578 V). The 2 um inverter is built, because it keeps the release at fast later and the crowbar current lower (3.4 uA at tt against 5.4 uA with 4 um, supply bench) while the slow releases stay below 0.97 V. Longer diode and holder devices (L = 2 um) cut the mismatch further but raised the threshold at ss, -40 C to 1.05 V. The threshold figures of this section come from akagate_bias alone on 1 ms ramps in scratch decks and a scratch configuration, not from a project bench.

## Time steps

The powerup bench ramps over 1 ms with a maximum step of 2 us (a five-hundredth of the ramp). With that step and the configuration's tolerances, runs at tt and slow stopped with a time step too small just as bias-ready began to rise (ngspice named REF). Tighter tolerances moved the failure from one run to another. The bench therefore makes a first pass that stops when the timer capacitor passes 30 mV, and both runs then take a grid of breakpoints that holds the step under 100 ns from 1 us before that point for 30 us. With an 8 us grid 3 of 10 mismatch samples at slow still stopped, because the timer runs for up to 8 us there with the supply near 0.9 V. With the 30 us grid every run above finished but one mismatch sample at slow, which stopped inside the grid as its gates were released. The edge stays a weak point of ngspice on this circuit, and no run of the rows in CI has stopped there. A run of the rows takes 64 s to 71 s of CPU time when two run at once (`signoff sim signoff/akagate.toml powerup --corner fast --at vcm=0.25 --samples 0`), and up to 98 s while the whole signoff run keeps every core busy.
