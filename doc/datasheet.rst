.. ---------------------------------------------------------------------------
.. datasheet.rst    allband LNA datasheet
.. ---------------------------------------------------------------------------

=================
allband datasheet
=================

1. Description
==============

allband is a 50 MHz to 1.2 GHz low-noise amplifier IP for the 75 ohm receive
front end of a coax home-network and cable-modem chip, in SKY130 at 1.8 V.
It is a noise-canceling, gm-boosted common-gate LNA with gain reuse. A
current-reuse inverter senses the input node A and drives, through the
series-peaking inductor L2, both the gate of the common-gate device M1 and
the common-source half of the output combiner. The cascoded common-gate
stage drives the source follower of the combiner, so the two signal paths
add at the output while the channel noise of M1 cancels.

The static MODE pin selects high gain (HG) or high linearity (LG). LG halves
both the common-gate load and the combiner's common-source width. Every bias
current is mirrored from the 100 uA reference at IREF. The inverter runs
about 10 % more current in HG than in LG.

::

    RFIN ─┤C_IN 104p├─ A ──┬─────────── M1 ── M2 ── B ──┬── R1 600 ── P ── L1 2 x ind_05_220 ── VDD
                           │         gate ▲     ▲ VCAS   │    (LG: R1b, S1 to VDD)
                           ├─ R_A ─ VSS   │ C_G1, VG1    ▼
                           ├─ R_AU ─ VDD  │
                           └┤5p,5p├─ M3/M4 ─ X ─ L2 2n ─ C ─┤C_G5├─► M5a, M5b (VB5, S2) ─┐
                                (RL 158 ohm to AC ground at X; RD 186 ohm across L2)    ├─ OUT ─┤C_OUT 90p├─ RFOUT
    IREF ─► bias: replicas of M1 + R_A/R_AU, M2, M3, M5 ─► VG1, VCAS, VB5, VBN  M6 (gate B)┘        75 ohm || 0.3 pF
    MODE (weak pull-down) ─► S1, S4, S3 ; MODE_B ─► S2

L1 and L2 sit beside the drawn core, each at a Q of 8 at 1 GHz. L1 is two of
the kit's ind_05_220 spirals in series, from P to VDD, and L2 a 2 nH coil
carrying the end networks of the kit's ind_03_90.

2. Pins
=======

The IP's pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFIN
     - input
     - RF input behind the RF pin, 75 ohm, AC-coupled on chip through C_IN
   * - RFOUT
     - output
     - RF output, AC-coupled through C_OUT, drives 75 ohm || 0.3 pF returned
       to VSS
   * - MODE
     - input
     - static CMOS level. 0 or open selects HG, 1 selects LG
   * - IREF
     - input
     - 100 uA reference current sunk into the IP
   * - VDD
     - supply
     - 1.8 V through a 1 nH bond wire
   * - VSS
     - ground
     - through a 1 nH bond wire

3. Operating conditions
=======================

The IP is specified for the conditions in the following table. The figures
of section 4 are run at the five corners of the table after it, and the row
that says so also at both ends of the supply range at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Notes
   * - Supply VDD
     - 1.71
     - 1.80
     - 1.89
     - V
     - through a 1 nH bond wire with a Q of 20 at 1 GHz, as is VSS
   * - Temperature
     - -20
     - 27
     - 85
     - C
     -
   * - Reference current IREF
     -
     - 100
     -
     - uA
     - sunk into the IP
   * - Source
     -
     - 75
     -
     - ohm
     - returned to the board ground
   * - Load
     -
     - 75 || 0.3 pF
     -
     - ohm
     - returned to the IP's VSS pin
   * - Band
     - 50
     -
     - 1200
     - MHz
     -

The rows of section 4 are run at the five corners in the following table,
unless a row names fewer. Typ is the tt corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - -20
     - high
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
   * - ff_cold
     - ff
     - 1.89
     - -20
     - low
   * - ff_hot
     - ff
     - 1.89
     - 85
     - low

4. Electrical characteristics
=============================

Every row of the specification is given here for its mode, together with
the datasheet rows that have no limit. Each row names its source (extracted
core, schematic or model) and its run. The model rows come from the Python model fitted to the extracted
blocks at each corner (``doc/model.rst``). Its intercepts are for two tones
1 MHz apart, and its cable test fills the band from 54 MHz to 1.2 GHz with
191 channels of 6 MHz at +15 dBmV each, the top of the per-channel input
range in the DOCSIS 3.0 Physical Layer Specification, in its section on the
electrical input to the cable modem. One two-tone transient of the extracted
core at 500 MHz, tt, checks the model's intercept in each mode
(``doc/two_tone.rst``, made on the earlier circuit with a lumped 42 nH L1
and not remade for the spirals). At +15 dBmV a channel the total input, about
-11 dBm, is above the level at which the amplifier starts to compress, so
the cable products there are an estimate beyond the model's weak
distortion. They scale by 1 dB a dB (second order) and 2 dB a dB (third
order) at lower levels. The model's figures at each corner are in
``doc/model_tables.rst``.

.. include:: datasheet_tables.rst

5. Typical characteristics
==========================

Each plot names its run in its title. The S-parameter plots are read from
the Touchstone files of ``make touchstone``. The others are read from the
sign-off run folder that section 4 names. In each plot the tt corner is
drawn in full and the other four corners light.

.. figure:: datasheet_sparam_hg.png
   :alt: HG S11, S21, S22 and S12 from 10 MHz to 10 GHz

   S-parameters in HG, 75 ohm reference, with the band shaded.

.. figure:: datasheet_sparam_lg.png
   :alt: LG S11, S21, S22 and S12 from 10 MHz to 10 GHz

   S-parameters in LG, 75 ohm reference, with the band shaded.

.. figure:: datasheet_nf.png
   :alt: HG noise figure against frequency at tt and the worst corner

   HG noise figure across the band at tt and at the corner with the highest
   band average, for a 75 ohm source referred to 290 K.

.. figure:: datasheet_stability.png
   :alt: mu and mu' against frequency in both modes

   Edwards-Sinsky mu (seen from the input) and mu' (seen from the output)
   from 10 MHz to 10 GHz, with both bond wires. Both must stay above 1.

.. figure:: datasheet_iip3.png
   :alt: IIP3 against frequency in both modes

   Input third-order intercept from the model, two tones 1 MHz apart, in
   both modes. The model was checked against a transistor two-tone at tt
   only; at ss_hot the model reads higher than the transistors.

.. figure:: layout.png
   :alt: allband_core as drawn

   The drawn core, 605.9 x 391.3 um (run E6), all layers (``make
   layout-png``).

6. Views
========

The views of the IP and the targets that build them are listed in the
following table. Files under ``build/`` are never committed.

.. list-table::
   :header-rows: 1

   * - View
     - Files
     - Built by
   * - Schematic netlists
     - ``circuit/allband_core.spice`` with its blocks, and
       ``circuit/allband.spice``, the top level with the spirals L1, the coil
       L2 and the isolated p-wells' sidewall junctions
     - hand-written; ``make generated`` writes the decoupling and the
       well junctions
   * - Drawn core
     - ``build/gds/allband_core.gds``
     - ``make gds``
   * - Extracted netlist
     - ``build/extracted/allband_core.spice``, Magic's capacitance-only
       extraction of the drawn core
     - ``signoff extract signoff/allband.toml allband_core``. Every
       ``signoff run`` of ``signoff/allband.toml`` extracts the core again
       and simulates its rows on it
   * - Touchstone files
     - ``build/touchstone/allband_hg_CORNER.s2p`` and
       ``allband_lg_CORNER.s2p`` for each of the five corners
     - ``make touchstone``
   * - Python model
     - ``allband/model``, fitted at each corner to the extracted blocks
       (``doc/model.rst``)
     - the model bench, ``signoff sim signoff/allband.toml model --corner
       CORNER``, which writes ``model_hg.csv`` and ``model_lg.csv`` (S11,
       S21, NF and IIP3 against frequency) into its run folder

The Touchstone files hold the extracted core's two-port from 10 MHz to
10 GHz in a 75 ohm reference. Port 1 is RFIN against the board ground and
port 2 is RFOUT against the IP's VSS pin, with the load's 0.3 pF inside the
two-port and both bond wires in place. Each file's first lines name its
mode, its corner and the commit of its run.

7. Integration
==============

The pad and ESD protection that a chip places at RFIN load the input with
extra capacitance to ground, which raises S11 at the top of the band. The
largest extra shunt capacitance that keeps S11 at -9 dB or less across the
band in both modes, at the worst of the five corners, is |rfin_shunt_max|.
It holds at the five corners. On fast transistors at 1.71 V and 85 C the
allowance is smaller, 110 fF (``signoff sim signoff/allband.toml rfin_shunt
--corner ff_hot --at vdd=1.71`` on commit 7994317).

The figure comes from the rfin_shunt bench (``benches/rfin_shunt.sp``),
which places an ideal capacitor from RFIN to the board ground and steps it
from 0 to 1.5 pF in 50 fF steps. ``allband.rfin_shunt`` finds where the
worst S11 of either mode first rises above -9 dB, interpolating between
steps. The both-modes table of section 4 gives its spread over the corners.
