# Receive front end and bias

The pads are terminated by rx_term, equalised by the coded CTLE and limited by two CML stages (la). The bias block mirrors the 20 µA bench reference into one PMOS output for each block that has a bias pin, and every such block ends that current in its own diode-connected NMOS.

rx_term places 2 x 50 Ω between the pads and a centre tap that is decoupled by 1 pF and not driven, so the common mode is set by the transmitter. Each pad carries 150 fF of pad and ESD capacitance. outp and outn reach the CTLE gates through a 2 Ω route.

The CTLE is one CML stage with split 1 mA tails. The degeneration between the two sources is 400 fF in parallel with 481 Ω and three switched branches of 1, 2 and 4 mS. Each branch is a resistor split in two halves with an NMOS switch at its centre, where the differential signal is at a virtual ground, so the switch's own capacitance does not enter the degeneration. A high code bit opens its branch, so the peaking rises with the code and the degeneration runs from 110 Ω at code 0 to 481 Ω at code 7. Because the codes set a conductance, the peaking steps are finest at the low end, where the channel's optimum lies. The switches are driven through inverters on code0 to code2, which are CMOS levels, and the branch resistors are sized with the switches' on-resistance (120, 60 and 30 Ω) taken out.

Each la_stage is a CML pair with a single 1.5 mA tail and 250 Ω loads. The load is chosen for the swing at the fast corner, where the resistors are 20% low and the tail current is held by the bias mirror, so tail current times load is still 0.3 V there.

## Ports

| Block | Ports | Supply current, tt |
|---|---|---|
| rx_term | rxp rxn outp outn vdd vss | none |
| ctle | inp inn code0 code1 code2 bias outp outn vdd vss | 1.95 mA |
| la_stage | inp inn bias outp outn vdd vss | 1.51 mA |
| la | inp inn bias0 bias1 outp outn vdd vss | 3.02 mA |
| bias | iref out0 ... out18 vdd vss | 0.40 mA, without the reference |

The bias pins of ctle and la_stage sit at 0.30 V with 20 µA. The la parent places 10 µm of route (2 fF a side) between its stages.

## CTLE codes

Gain is from the CTLE input to its output with the la and four latch inputs as load, and the peaking is the gain at 4 GHz over the DC gain. The figures are from transistors (schematic), AC bench `benches/frontend.py ac` with the transmitter's 50 Ω source and pads at a common mode of 0.5 V.

| Code | DC gain tt (dB) | Peaking tt (dB) | DC gain ss (dB) | Peaking ss (dB) | DC gain ff (dB) | Peaking ff (dB) |
|---|---|---|---|---|---|---|
| 0 | 3.4 | 2.1 | 2.7 | 2.9 | 3.2 | 1.1 |
| 1 | 2.9 | 2.5 | 2.2 | 3.4 | 2.7 | 1.4 |
| 2 | 2.3 | 3.0 | 1.7 | 3.9 | 2.1 | 1.7 |
| 3 | 1.6 | 3.7 | 1.0 | 4.7 | 1.5 | 2.3 |
| 4 | 0.8 | 4.6 | 0.2 | 5.6 | 0.6 | 3.0 |
| 5 | -0.4 | 5.8 | -0.9 | 6.7 | -0.5 | 4.0 |
| 6 | -1.9 | 7.5 | -2.3 | 8.3 | -2.1 | 5.5 |
| 7 | -4.2 | 10.0 | -4.4 | 10.6 | -4.4 | 8.0 |

The gain at 4 GHz is 5.4 to 5.8 dB at tt over all codes, 5.5 to 6.2 dB at ss and 3.5 to 4.3 dB at ff. The peaking follows the product of the degeneration resistor and capacitor, which spreads by -36% to +44% over the corners, so the code that fits the channel moves between the corners. At ff the top code gives 8.0 dB, short of the 10 dB that it gives at tt.

At an input common mode of 0.45 V the CTLE draws 1.89 mA at ss and its peaking moves by less than 0.2 dB. At 0.55 V it draws 1.99 mA.

## Pulse response through the channel

One 1-UI pulse from the bench transmitter goes through the channel (aggressors quiet), rx_term and the CTLE, which is loaded by the la and four latch inputs (bench `benches/ctle_search.py`, transistors, schematic). The cursors are for a symbol of ±1 (half of the pulse less its baseline), taken at the sampling phase of the largest peak-distortion eye, which is 2(h0 − Σ|hk|) over 2 pre-cursors and 40 post-cursors.

| Code | Eye tt (mV) | Main tt (mV) | Post-cursor tt (mV) | Eye ss (mV) | Post-cursor ss (mV) | Eye ff (mV) | Post-cursor ff (mV) |
|---|---|---|---|---|---|---|---|
| 0 | 384 | 226 | 15.1 | 395 | 7.2 | 310 | 18.2 |
| 1 | 380 | 221 | 12.8 | 398 | 3.8 | 299 | 17.6 |
| 2 | 377 | 216 | 9.3 | 403 | -0.3 | 288 | 16.3 |
| 3 | 380 | 210 | 2.9 | 391 | -6.1 | 277 | 14.1 |
| 4 | 370 | 205 | -5.1 | 370 | -12.5 | 268 | 10.2 |
| 5 | 345 | 199 | -15.9 | 342 | -19.6 | 271 | 1.5 |
| 6 | 299 | 193 | -30.2 | 302 | -29.6 | 244 | -11.5 |
| 7 | 240 | 170 | -38.1 | 248 | -42.1 | 199 | -19.8 |

The largest eye is at code 0 at tt and ff and at code 2 at ss. At tt the eye varies by only 4 mV over codes 0 to 3, because the falling DC gain of the higher codes offsets their smaller post-cursor, and code 3 is the one that nulls the first post-cursor. The precursor stays below 1.1 mV at every code.

The CTLE compresses at the full transmitter swing. At a third of the swing the main cursor, scaled back to full swing, is 11% larger at code 0 and 8% larger at code 3, while the peak-distortion eye differs by 1% and 4%.

## Limiting amplifier

The second stage is loaded by the data inputs of four hogge_latch cells (two tracking, two holding) behind 30 µm of route. The swing is the single-ended peak-to-peak voltage of the la output for 60 PRBS7 bits at code 3 from the bench transmitter (50 Ω a side, 25 ps edges, 150 fF pads), without the channel.

| Figure | tt | ss | ff |
|---|---|---|---|
| Gain, first and second stage (dB) | 6.9, 7.0 | 6.1, 6.2 | 6.6, 6.7 |
| Bandwidth of the two stages in series (GHz) | 28.0 | 23.8 | 35.1 |
| Output swing, single-ended (V) | 0.378 | 0.410 | 0.320 |
| Output high and low (V) | 0.699, 0.321 | 0.659, 0.249 | 0.735, 0.414 |
| Output common mode at balance (V) | 0.512 | 0.452 | 0.578 |
| CTLE output common mode (V) | 0.529 | 0.460 | 0.597 |
| Supply, both stages (mA) | 3.02 | 2.85 | 3.16 |

With doubled wire loads at ss the la bandwidth is 18.1 GHz and the swing is 0.409 V. Note that the latches' data pair sees a common mode of 0.45 V at ss.

## Bias outputs

Every output is measured over the voltage at which a bias pin can sit (bench `benches/frontend.py bias`, transistors, schematic). The nineteen outputs are drawn alike and give the same current, so one figure is given for each pin voltage.

| Pin voltage (V) | tt (µA) | ss (µA) | ff (µA) |
|---|---|---|---|
| 0.25 | 20.5 | 20.2 | 21.1 |
| 0.30 | 20.3 | 19.9 | 20.8 |
| 0.35 | 20.0 | 19.6 | 20.5 |
| 0.40 | 19.7 | 19.2 | 20.2 |
| 0.45 | 19.3 | 18.6 | 19.9 |

The block draws 0.400 mA at tt, 0.392 mA at ss and 0.410 mA at ff, besides the 20 µA reference. The reference pin sits at 0.34 V.
