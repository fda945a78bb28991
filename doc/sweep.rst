=====================================
lumen-hyst st_alsarawi sizing sweep
=====================================

1. Hand equations
=================

lumen_hyst/equations.py holds the hand equations of the paper "Accurate Analysis and Design of Integrated Single Input Schmitt Trigger Circuits": (7) for the Dokic N-type, (23), (25) and (27) for the Dokic CMOS-type (Section 2.1) and (44) and (48) for Al-Sarawi (Section 2.4). Each returns its thresholds by the direction of the input, as the extractor names them, and takes every threshold voltage at V_th0, each body on its source, as the paper's derivations do. An α that is not positive, a threshold at or above the supply and a result outside the supply are errors. The errors of the equations against extracted thresholds are reported and gate nothing.

2. Fit and sweep commands
=========================

``lumen-hyst fit DEVICE --length L (--process P | --corner NAME) [--temp T]`` fits the square law of the paper's Section 2 to one sg13_hv_nmos or sg13_hv_pmos device in ngspice, 10 um wide by default. The device is diode-connected, its source is stepped to V_SB of 0, 0.3, 0.6 and 0.9 V and \|V_GS\| is swept to 2.4 V, so that no two terminals are more than 3.3 V apart. For each V_SB, sqrt(I_D) is fitted over 0.2 to 1.0 V of overdrive above a first threshold taken at its steepest slope. KP comes from the sweep at V_SB = 0, and V_th0 and ψ from a straight line of the thresholds against V_SB.

``lumen-hyst sweep st_alsarawi --alpha1 A:B --alpha2 X --alpha3 Y [--corner typ] [--temp 27] [--points 12] [--width 0.5] [--length 0.45]`` sizes the Al-Sarawi trigger at each point from the α values and the fitted KP ratio, with M1 = M3, M2 = M4 and one length for every device. The smallest device of each point is drawn at the reference width (0.5 um by default, never under 0.30 um), so that no width falls under the PCells' least finger. M5 and M6 are split into fingers of at most 10 um, and M1 to M4 have one gate each in the generator's floorplan. Before drawing, every finger width is checked against 0.30 to 10 um and every length against the device minimum with the generators' own check (layout/cdl.py). An illegal point is written as an error row with its reason and is never drawn. A legal point writes its own CDL, is drawn by layout/st_alsarawi.py, passes the kit's DRC (without the density rules, as in the build) and LVS against that CDL, is extracted with Magic and runs benches/receiver_dc.inc, the DC part of the spec bench. The command prints each point's α1, widths, V_HL, V_LH, ΔV_H and V_HO beside the values of (44) and (48) and their errors, and writes build/sweep/st_alsarawi.csv and a plot of both thresholds and both hand curves against α1, build/sweep/st_alsarawi.png. It exits non-zero when a legal point fails a step.

Magic's own netlist differs from signoff's in two ways that the sweep undoes before simulating. Magic notes a capacitor to a floating node with a trailing ``**FLOATING``, which ngspice refuses, and it writes the iovss to vss tie as a zero-ohm resistor, on which ngspice stalls, so that tie becomes 1 mOhm. Its ports come in layout order, so the sweep joins them to the nets of the spec bench's Xdut line by name. tests/test_sweep_agreement.py runs the drawn st_alsarawi through the sweep's own steps and finds the same thresholds as its spec bench on the schematic netlist (1.7413 and 0.9616 V at tt, 3.3 V and 27 C). Each point also reads the body of M2 and M4 from its extracted netlist: in every point both sit in an n-well of their own on vp, as in the drawn cell.

3. Short sweep in CI
====================

``.ci/run`` runs ``make sweep-ci``: four points from α1 = 0.2 to 3.0, of which the last needs a 17 um M2 and is an error row, and ``lumen-hyst sweep check`` then requires three drawn rows with their thresholds and M2 and M4 on vp, one illegal row with its reason, and no failed row. The full sweep over the paper's range, its figures and its cost are given in sections 4 to 8.

4. Sweep
========

The sweep draws the Al-Sarawi trigger of "Accurate Analysis and Design of Integrated Single Input Schmitt Trigger Circuits" (Section 2.4) at a row of sizings and measures each one after extraction. The paper keeps M1 equal to M3 and M2 equal to M4 and sizes the rest by α1 = √(β2/β1), α2 = √(β5/β1) and α3 = √(β6/β2). Its own sweep (Section 3.4) runs α1 from 0.15 to 1.3 with α2 = 1.41 and α3 = 2, and the run below repeats it on sg13_hv devices at the typical corner (tt, iovdd 3.3 V, vdd 1.2 V) and 27 C.

Every device is 0.45 um long. The widths follow from the α values and the KP ratio of section 5, and the smallest device of each point is drawn 0.5 um wide. M5 and M6 are split into fingers of at most 10 um, and M1 to M4 have one gate each. Every point of this run is legal. Each was drawn by layout/st_alsarawi.py from its own CDL, passed the kit's DRC (without its density rules) and LVS against that CDL, was extracted with Magic and ran the DC part of the spec bench, benches/receiver_dc.inc, with 100 fF on Y. The thresholds are named by the direction of the input, so V_HL is taken on the rising input.

The drawn st_alsarawi keeps M2 and M4 in an n-well of their own on vp, and the sweep's points do the same, because they are drawn by the same generator. Each point's extracted netlist shows both PMOS bodies on their source net vp. M1, M3 and M5 sit on the p-substrate at iovss. The hand values of equations (44) and (48) take every threshold at V_th0, each body on its source (ψ = 0), as the paper's derivations do, so they leave out the body effect of M1 and M3, whose sources are on vn.

All figures of this document come from ``taskset -c 0,1 make sweep`` at commit d63ad2a, which runs ``lumen-hyst sweep st_alsarawi --alpha1 0.15:1.3 --alpha2 1.41 --alpha3 2 --corner typ --temp 27 --points 12 --jobs 2``. The same command at commit 216c41e gave the same table.

5. Square-law fit
=================

The sizing takes the KP ratio of the two devices from ``lumen-hyst fit``, which fits the square law of the paper's Section 2 to one diode-connected device 10 um wide and 0.45 um long, at V_SB of 0 to 0.9 V. The fitted parameters of the run are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device
     - KP (uA/V²)
     - V_th0 (V)
     - ψ
   * - sg13_hv_nmos
     - 117.3
     - 0.600
     - 0.186
   * - sg13_hv_pmos
     - 30.8
     - 0.599
     - 0.372

The KP ratio is 0.263, so a given α1 asks for a PMOS 3.8 times as wide relative to its NMOS as α1² alone. ``benches/review/run_case6.sh``, which the schematic of st_alsarawi quotes, reads 0.395 instead, because it takes the slope of sqrt(I_D) between \|V_GS\| of 1.5 and 2.0 V with the drain at 3.3 V, further above threshold than the fit's window. By the fit, the drawn cell's α1 is 0.363 rather than the 0.444 that its schematic states. tests/test_fit.py simulates each device once more at \|V_GS\| = 1.55 V and V_SB = 0.6 V with its drain at the far rail, a bias outside the fitted table, and the fit predicts the current within 8.4 % for the NMOS and 0.5 % for the PMOS. The NMOS miss is mostly channel-length modulation, which the square law leaves out.

6. Results
==========

The points of the run are listed in the next table. Widths are in um, M5 has two fingers at point 1 and M6 two at points 11 and 12, and every other device has one. The errors are those of the hand value against the extracted one, as a share of the extracted one.

.. list-table::
   :header-rows: 1
   :widths: 7 7 7 7 7 7 8 8 8 8 8 8 8 8

   * - α1
     - M1, M3
     - M2, M4
     - M5
     - M6
     - V_HL (V)
     - V_LH (V)
     - ΔV_H (V)
     - V_HO (V)
     - (44) (V)
     - (48) (V)
     - Error of (44)
     - Error of (48)
     - Error of ΔV_H
   * - 0.150
     - 5.84
     - 0.50
     - 11.62
     - 2.00
     - 1.609
     - 0.748
     - 0.862
     - 1.178
     - 1.507
     - 0.737
     - -6.4 %
     - -1.5 %
     - -10.6 %
   * - 0.255
     - 2.03
     - 0.50
     - 4.03
     - 2.00
     - 1.726
     - 0.820
     - 0.907
     - 1.273
     - 1.655
     - 0.818
     - -4.1 %
     - -0.2 %
     - -7.7 %
   * - 0.359
     - 1.02
     - 0.50
     - 2.03
     - 2.00
     - 1.826
     - 0.905
     - 0.922
     - 1.365
     - 1.771
     - 0.890
     - -3.0 %
     - -1.6 %
     - -4.4 %
   * - 0.464
     - 0.61
     - 0.50
     - 1.22
     - 2.00
     - 1.919
     - 0.982
     - 0.938
     - 1.450
     - 1.864
     - 0.955
     - -2.9 %
     - -2.7 %
     - -3.1 %
   * - 0.568
     - 0.50
     - 0.61
     - 0.99
     - 2.46
     - 1.988
     - 1.044
     - 0.945
     - 1.516
     - 1.940
     - 1.013
     - -2.5 %
     - -3.0 %
     - -1.9 %
   * - 0.673
     - 0.50
     - 0.86
     - 0.99
     - 3.44
     - 2.044
     - 1.099
     - 0.946
     - 1.572
     - 2.003
     - 1.065
     - -2.0 %
     - -3.1 %
     - -0.8 %
   * - 0.777
     - 0.50
     - 1.15
     - 0.99
     - 4.60
     - 2.093
     - 1.149
     - 0.945
     - 1.621
     - 2.056
     - 1.113
     - -1.8 %
     - -3.1 %
     - -0.1 %
   * - 0.882
     - 0.50
     - 1.48
     - 0.99
     - 5.92
     - 2.136
     - 1.196
     - 0.941
     - 1.666
     - 2.102
     - 1.156
     - -1.6 %
     - -3.3 %
     - 0.6 %
   * - 0.986
     - 0.50
     - 1.85
     - 0.99
     - 7.40
     - 2.173
     - 1.238
     - 0.936
     - 1.706
     - 2.142
     - 1.196
     - -1.4 %
     - -3.4 %
     - 1.1 %
   * - 1.091
     - 0.50
     - 2.26
     - 0.99
     - 9.06
     - 2.204
     - 1.277
     - 0.928
     - 1.741
     - 2.177
     - 1.232
     - -1.2 %
     - -3.5 %
     - 1.8 %
   * - 1.196
     - 0.50
     - 2.72
     - 0.99
     - 10.88
     - 2.233
     - 1.314
     - 0.920
     - 1.774
     - 2.208
     - 1.266
     - -1.2 %
     - -3.6 %
     - 2.4 %
   * - 1.300
     - 0.50
     - 3.21
     - 0.99
     - 12.86
     - 2.258
     - 1.346
     - 0.913
     - 1.802
     - 2.235
     - 1.297
     - -1.0 %
     - -3.6 %
     - 2.8 %

Both thresholds and both hand curves are plotted against α1 in the next figure, which the same run wrote as build/sweep/st_alsarawi.png.

.. figure:: sweep_st_alsarawi.png

   V_HL and V_LH of st_alsarawi after extraction (points) and by equations (44) and (48) (lines), tt, 3.3 V, 27 C.

Both hand values lie below the extracted thresholds at every point. The error of (44) shrinks from -6.4 % at α1 = 0.15 to -1.0 % at α1 = 1.3, as V_HL rises. The error of (48) stays within -3.6 %, and is least near α1 = 0.25. The hysteresis is 0.86 V at α1 = 0.15, reaches 0.946 V near α1 = 0.67 and falls slowly to 0.913 V at α1 = 1.3.

At this corner, points 2 to 5 (α1 from 0.25 to 0.57) hold both input levels, V_LH at or above 0.8 V and V_HL at or below 2.0 V. Below that range V_LH falls under 0.8 V, and above it V_HL rises over 2.0 V. The window narrows at the process corners, where no α1 holds both levels with these α2 and α3 (design review, R13), so the library's st_alsarawi is sized with α2, α3 and the lengths free (design review, section 3) and not from this sweep.

7. Against the paper's 0.35 um trend
====================================

The paper's figures belong to a 0.35 um process with KP of 170 and 58 uA/V² and thresholds of 0.50 and -0.65 V, and serve as context only. The paper reports a hysteresis that reaches 0.98 V and saturates as α1 grows, an error of (48) under 2 %, and errors of (44) that shrink as V_HL rises. On sg13_hv devices the error of (44) shrinks in the same way. The error of (48) is beyond 2 % from α1 = 0.46 and reaches 3.6 %, and the hysteresis peaks near α1 = 0.67 and then falls instead of saturating. The fitted KP ratio of 0.263, against 0.34 in the paper's process, makes the PMOS of each point about 30 % wider relative to its NMOS than the same α1 would in the paper.

8. Cost
=======

The run took 4 min 11 s of wall time and 7.9 core-min on two cores, against the 10 minute target, as ``/usr/bin/time`` reported it. The same command at commit 216c41e took 3 min 36 s and 6.8 core-min. Two points ran side by side, each taking about 38 s. Of the first point, the kit's DRC took 25 s, its LVS 5 s, the layout 4 s, Magic 2 s and the DC bench 1 s. The short sweep of ``.ci/run`` and its cost are given in doc/budget.rst.

9. Not run
==========

The sweep ran at the typical corner and 27 C only. The other process corners, supplies and temperatures of ``make corners`` were not run on the sweep's points. The kit's density rules are not run, as for every lone cell, and antenna rules are not run. The transient part of the spec bench (the 100 us ramp) is not run on the sweep's points.
