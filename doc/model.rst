.. ---------------------------------------------------------------------------
.. model.rst    allband amplifier model
.. ---------------------------------------------------------------------------

=============
allband model
=============

1. Design
=========

The model (``allband/model``) writes the amplifier as Kirchhoff's current law
at every node, over frequency, with each part of the circuit as a multiport
whose terms come from ngspice runs of that part alone at the same corner. It
extends the node equations of the reference article (Karami et al., *A
0.1–20.1-GHz Wideband Noise-Canceling gm-Boosted CMOS LNA With Gain-Reuse*,
Section II) from their low-frequency closed forms to the whole band, with the
drawn blocks' own parasitics. It gives the noise figure, the S-parameters, the
two-tone intercept across the band and the products of a loaded cable, which
are too long for transistor runs at every corner.

With V the node voltages, each part b adds its admittance Y_b at its ports
and, for each of its devices k, the port currents N_k of a current across
that device:

::

    sum_b Y_b V = J - sum_k N_k i_k,          V = Z (J - sum_k N_k i_k)

    F = 1 + sum_k S_k |H_k|^2 / (4 k T0 Rs |H_s|^2)

where J is the source's current, S_k the current noise density of device k,
H_k the output per ampere of device k and H_s the output per volt of source
EMF. The output is v(RFOUT) - v(VSS pin), across the load, as in the noise bench,
and the noise figure is the linear average of F over the noise bench's grid
of 116 points from 50 MHz to 1.2 GHz.

2. Parameters
=============

The model bench (``python3 -m allband.model.bench``) runs once a corner. It
first takes the amplifier's operating point, with the extracted core, L1 and
L2, the wells' junctions and the board, and then simulates each part alone
with its ports held at that point by voltage sources. The parts are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Netlist
     - Ports
   * - Inverter, CG stage, combiner, bias generator, decoupling
     - each block extracted alone by signoff from its own drawn cell
       (``cell`` of the model bench)
     - the block's ports, and its inner nets that the wells or the core's
       wiring reach (d1, N and the replicas' sources)
   * - Core's own devices and wiring
     - C_IN, C_OUT and RD from the extracted core, and every capacitance of
       the extracted core less what the blocks hold alone
     - their nets
   * - Peaking
     - L1 (the kit's two ind_05_220 spirals, their subcircuits read from the kit's
       inductor model files and flattened into their elements) and L2 with
       their loss and end networks, from ``circuit/allband.spice``
     - X, C, P, VDD, VSS
   * - Wells
     - the isolated p-wells' sidewall junctions, ``circuit/allband_wells.spice``
     - their nets
   * - Board
     - the bond wires, IREF, the MODE driver, the 75 ohm || 0.3 pF load and
       the 75 ohm source, from ``benches/board.spice`` and
       ``benches/amplifier.spice``
     - RFIN, RFOUT, VDD, VSS, MODE, IREF

Each part gives the following terms:

- its admittance at every port, from one AC run a port (that port at 1 V,
  the others at 0 V) on a 1 MHz grid up to 2.41 GHz;
- the port currents of a 1 A current across each device's channel (or a
  resistor's body) with every port at 0 V, on the noise grid for every
  device and on the whole grid for the transconductors;
- each device's drain current noise density, from ``.noise`` of the device
  alone at its bias (a fixture with every terminal held and the drain
  current read through a zero-volt source);
- for M1, M3, M4, M5a, M5b and M6, the gate-source voltage per port volt and
  per ampere of every transconductor's current, and the Taylor terms of the
  drain current in the gate-source voltage (gm, gm2, gm3), from a 5th-order
  fit to a DC sweep of the device alone, 40 mV each way from its bias.

No circuit parameter is typed in; the bench holds only the 75 ohm source, the
frequency grids and the cable plan. It took 55 to 63 s of CPU a corner in
run E4 (``doc/model_tables.rst``), and prints the model's and the
transistors' noise figures with their difference, the intercepts, the cable
products and each transconductor's terms.

3. Distortion
=============

Each transconductor carries, beside its small-signal current, gm2 v^2 +
gm3 v^3 of its own gate-source voltage v across its channel. The products are
found by Volterra series in the node equations: the second-order currents of
every device are fed back through the network to every gate, and the
third-order product at the output is

::

    i_n = 6 gm3_n v_n(a) v_n(b) v_n(c)
        + 4 gm2_n [v_n(a) w_n(b, c) + v_n(b) w_n(a, c) + v_n(c) w_n(a, b)]

    w_n(a, b) = sum_m P_nm(f_a + f_b) gm2_m v_m(a) v_m(b)

for lines a, b and c of the input (halved where two are the same tone),
where v_n is the first-order gate voltage and P_nm the gate voltage of n per
ampere of m. The drain-voltage terms of the devices are left out.

The two-tone intercept is found from 50 MHz to 1.2 GHz in 10 MHz steps with
the tones 1 MHz apart, from the larger of the two products. For the loaded
cable test the band from 54 MHz to 1.2 GHz is filled with 191 channels of
6 MHz, each an unmodulated carrier at +15 dBmV, the top of the per-channel
input range for 64- and 256-QAM in the DOCSIS 3.0 Physical Layer
Specification, in its section on the electrical input to the cable modem.
Every second- and third-order beat of the carriers (sums and differences of
two, and of three with any signs, with cross-modulation left out) is summed
in power in the channel where it falls, and the worst channel is printed
against its own carrier. At that load the total input, about -11 dBm, lies
above the level at which the amplifier starts to compress (LG gives up
0.4 dB at -20 dBm at tt in run E4), so the products lie beyond the weak distortion
that the series assumes and read as an estimate. Lower carrier levels scale
them in the usual way, 1 dB a dB for the second order and 2 dB a dB for the
third.

4. Checks
=========

The model's arithmetic has short tests (``tests/test_model.py``): a matched
6 dB resistive attenuator reads a 6.0 dB noise figure, a single cubic stage
and a cascade of two square-law stages give their intercepts in closed form,
a triple beat reads 6 dB over a two-tone product, and a missing or garbled
netlist or raw file fails.

Against the transistors, the model bench runs the whole amplifier's
``.noise`` on the same extracted netlist at every corner, and the row
model_agreement holds the difference to 0.5 dB. The model's own noise figure
is held to the specification's 4.5 dB by the project row nf_model_high_gain,
which the planted fault ``tests/faults/l2_loss_unit.patch`` (L2's loss
typed 1.57k for 1.57 ohm) must fail. The intercept is checked at 500 MHz in
each mode against one two-tone transient of the extracted core at tt
(``doc/two_tone.rst``).

The model's figures at the five corners (noise, intercepts, cable products
and the transconductors' terms) are generated from a sign-off run into
``doc/model_tables.rst`` by ``make datasheet``, which names the run.
