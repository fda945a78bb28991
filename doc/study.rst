=====================================
lumen-hyst receiver comparison study
=====================================

1. Ranking for slow 3.3 V inputs
================================

For the client's slow 3.3 V inputs the drawn receivers rank st_conventional first, st_alsarawi second and st_steyaert third. A slow input dwells near each threshold, so the ranking weighs, in this order, the margin of the thresholds to the LVCMOS input levels of the JEDEC Interface Standard for Nominal 3 V/3.3 V Supply Digital Integrated Circuits (V_LH at least 0.8 V, V_HL at most 2.0 V), the hysteresis, and the crowbar current that flows while the input dwells. Area and power at 10 MHz come next. Delay and maximum rate come last, because every pad-to-core row runs above 130 MHz, far beyond a slow input.

The group-3 receivers st_dokic_n, st_dokic_p, st_dokic_cmos and st_pedroni are not drawn yet and have no rows, so the ranking covers three of the seven receivers of the library. It is revisited when they are drawn (signoff/pending). The process corners outside CI are not signed off either, because ``make corners`` is not written. Section 2 gives where the review runner puts the input levels most at risk over those corners.

The deciding figures, each the worst over both CI corners and the three temperatures, are listed in the next table. The margin is the smaller of V_LH - 0.8 V and 2.0 V - V_HL.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Receiver
     - Margin (V)
     - Least ΔV_H (V)
     - Largest I_peak (uA)
     - Area (um²)
     - Pad-to-core power at typ, 27 C (uW)
     - Least pad-to-core max_rate (MHz)
   * - st_conventional
     - 0.199 (V_LH, slow, -40 C)
     - 0.521
     - 616
     - 277.1
     - 21.2
     - 171
   * - st_alsarawi
     - 0.105 (V_LH, slow, -40 C)
     - 0.701
     - 104
     - 427.7
     - 27.7
     - 134
   * - st_steyaert
     - 0.178 (V_LH, slow, -40 C)
     - 0.440
     - 905
     - 287.5
     - 21.1
     - 151

st_conventional keeps the widest margin of the three with more than 0.5 V of hysteresis everywhere, in the smallest area, and it is the default for a slow input. st_alsarawi has the most hysteresis (0.70 to 0.85 V) and about a sixth of the crowbar current of the others, at 1.5 times the area, and it is the better choice where a slow input is noisy or its edges are long enough for the crowbar current to matter. Its falling threshold lies closest to 0.8 V, at 0.905 V at slow and -40 C and at 0.836 V at fs, 3.0 V and -40 C in the review run of section 2, so it should be chosen only once ``make corners`` has confirmed V_LH at fs, 3.0 V and -40 C. st_steyaert is the fastest receiver alone and has the best figure of merit, but it has the least hysteresis and the largest crowbar current, and the figure of merit weighs delay, which a slow input does not need.

The figures of this document other than those of section 2 come from ``make compare`` on four cores, which ran ``lumen-hyst compare --corners typ,slow --temps -40,27,125 --runs 10 --jobs 4`` at commit c49db85 on the netlists of ``signoff extract`` at commit 6493706, whose layouts are the same. The table is build/compare/compare.csv of that run, and the receivers' datasheets in doc/datasheets/ are generated from it. out_core's datasheet comes from the same command at commit a3ca195, whose run gave every figure of the four datasheets unchanged.

2. Input levels over the process corners
========================================

``make corners``, which is to sign off every process corner, is not written yet. Until it replaces them, the figures in this section come from the review runner ``benches/review/run_case2.sh CELL``, which sweeps the DC thresholds of one receiver at tt, ss, ff, sf and fs of cornerMOShv, at iovdd of 3.0 and 3.6 V and at -40, 27, 125 and 150 C, on the schematic and on the netlist of ``signoff extract``. It is a review run, not a sign-off. It was run on the extracted netlists of a clean clone at commit b789a01 after ``make``, and the schematic and the extracted netlist gave the same worst figures. The worst of each receiver is listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 13 26 13 26

   * - Receiver
     - Least V_LH (V)
     - Where
     - Greatest V_HL (V)
     - Where
   * - st_conventional
     - 0.967
     - fs, 3.0 V, -40 C
     - 1.861
     - sf, 3.6 V, 150 C
   * - st_steyaert
     - 0.905
     - fs, 3.0 V, -40 C
     - 1.859
     - sf, 3.6 V, 150 C
   * - st_alsarawi
     - 0.836
     - fs, 3.0 V, -40 C
     - 1.940
     - ss, 3.6 V, -40 C

V_LH is least with fast NMOS and slow PMOS at the low supply and the lowest temperature for all three receivers, so fs at 3.0 V and -40 C is where the input-low level is most at risk. V_HL is greatest at sf, 3.6 V and 150 C for st_conventional and st_steyaert, and at ss, 3.6 V and -40 C for st_alsarawi. At fs, 3.0 V and 150 C the same run gives V_LH of 1.029, 0.989 and 0.875 V, 39 to 84 mV above the least values, so that corner is not the one to size against. Every receiver keeps both levels, st_alsarawi with 36 mV to spare on V_LH and 60 mV on V_HL. The least hysteresis in the same run is 0.479 V for st_conventional (ff, 3.0 V, -40 C), 0.402 V for st_steyaert (sf, 3.0 V, -40 C) and 0.594 V for st_alsarawi (ff, 3.0 V, 150 C).

3. Thresholds
=============

The next figure shows V_HL and V_LH of each receiver alone and of the kit's receiver against temperature at both corners, with the two input levels. Every drawn receiver keeps both thresholds inside the levels at both corners and all three temperatures.

.. image:: study_thresholds.png
   :alt: thresholds of the receivers and the kit's receiver against temperature

The kit's receiver, the four transistors of sg13g2_LevelDown, switches at 0.53 to 0.60 V, below the 0.8 V input-low level, so an input held at a valid low of 0.7 V reads high on it. It has no hysteresis, and its ΔV_H is zero within the simulator's noise. This is where the library first improves on the kit.

Where the paper "Accurate Analysis and Design of Integrated Single Input Schmitt Trigger Circuits" gives hand equations, they were evaluated at the square-law parameters fitted at each corner and temperature. The errors against the extracted thresholds are listed in the next table, as the range over the six points.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Receiver
     - Equations
     - V_HL error
     - V_LH error
   * - st_conventional
     - (23), (25)
     - +19.7 to +25.3 %
     - -20.7 to -12.1 %
   * - st_steyaert
     - (28), (30)
     - +0.04 to +1.3 %
     - -44.0 to -34.5 %, no value at slow, -40 and 27 C
   * - st_alsarawi
     - (44), (48)
     - -5.3 to -2.8 %
     - -2.3 to -0.9 %

Equation (30) takes the feedback device M5 of the Steyaert trigger in saturation, but at the falling threshold it is in its linear region, so the equation lands well below the extracted V_LH and at slow, -40 and 27 C has no root between V_th0 and V_DD - \|V_thp0\|. The compare table notes that as "No hand value" and keeps the point. (23) and (25) were derived for the Dokic CMOS-type, which shares st_conventional's topology, and they leave out the body effect of the stacked devices, which the drawn cell does not remove.

4. Speed, power and area
========================

The receivers alone drive 100 fF at iovdd and draw 21 to 32 uW at 10 MHz, of which the load takes 9 to 11 uW. Followed by out_core they drive the load at 1.2 V and draw 15 to 30 uW. Against the kit's receiver at the same corner and temperature, the pad-to-core rows take 9.6 to 15.6 times its power and 3.5 to 4.9 times its t_rise + t_fall, as the next figure shows. Their maximum rate is 1.2 to 3.8 times the kit's, because the kit's low threshold skews its duty cycle, and it reaches the 60 % limit at 84 to 130 MHz. Bringing the chains closer to the kit is the work of the output stage, not of the receivers, since the three chains differ far less from each other than from the kit.

.. image:: study_ratios.png
   :alt: delay and power of the pad-to-core rows over those of the kit's receiver

The figure of merit of equation (51) ranks st_steyaert first, st_conventional second and st_alsarawi last at every point, with the circuit area and with the sum of W times L alike, as the next figure shows. The paper finds the Al-Sarawi trigger best, but the drawn st_alsarawi is sized against the worst V_HL and V_LH over every process corner at 3.0 and 3.6 V from -40 to 150 C, with 64 um² of W times L against 15 um² for st_conventional, and its rising delay is the longest of the three.

.. image:: study_fom.png
   :alt: figure of merit of each receiver alone

The circuit areas exclude the template's bands. The kit's receiver takes 88 um² for its four transistors with their well and taps, and 4.26 um² of W times L.
