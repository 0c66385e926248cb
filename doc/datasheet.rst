Lesvane wake-up receiver
========================

Lesvane is an always-listening wake-up receiver macro for SKY130 (sky130A, 1.8 V
devices). It asserts WAKE when a 433.92 MHz on-off-keyed burst of -56 dBm reaches
its 50 ohm port through an off-core balun and L-match, and it draws 11.6 uA
while it listens. The detector is a source-coupled pair in weak inversion with a
matched dummy pair, so that supply and common-mode steps cancel. Its square-law
output of about 0.4 mV at -56 dBm is AC-coupled into a capacitive-feedback
amplifier of 40 dB, whose output a comparator with a 20 mV threshold and
hysteresis watches. A wake qualifier clocked at 1 MHz releases the amplifier
after enable and asserts WAKE after 8 consecutive high comparator samples.

.. image:: block_diagram.png

Every analog block is a hand-written SPICE subcircuit on the kit's devices; the
detector core is drawn and extracted. The qualifier is SystemVerilog, synthesised
to sky130_fd_sc_hd cells and taken through the kit's OpenROAD flow. A
real-number model of the whole chain serves chip simulations.

Pins
----

========== ====== ==============================================================
Pin        Dir    Description
========== ====== ==============================================================
VDD, VSS   supply 1.62 to 1.98 V
RFP, RFN   in     differential RF from the off-core match, which blocks DC; their
                  DC comes from VG through the match's shunt inductors
VG         out    detector gate bias, the centre tap of the match's shunt
                  inductors; it needs no capacitor
EN         in     high to listen; low powers down every analog block and resets
                  the qualifier
CLK        in     1 MHz; it may keep running in power-down
WAKE       out    high after 8 consecutive high comparator samples, held until
                  EN falls
========== ====== ==============================================================

Operating conditions
--------------------

=========================== ===================================================
Supply                      1.62 to 1.98 V
Temperature                 -20 to 85 C
Carrier                     433.92 MHz, on-off keyed
Clock                       1 MHz
Source                      50 ohm, through a lattice balun and L-match with
                            inductors of Q = 30 (``bench/front_end.spice``);
                            the shunt inductors are 424 nH, tuned once at tt on
                            the extracted core
=========================== ===================================================

Operation
---------

After EN rises the bias starts and BIAS_OK rises within about 15 us (tt). The
qualifier then holds the amplifier in reset for 50 clock cycles and in its fast
high-pass mode for 25 more, so that OUT has settled before any comparator sample
is counted. A burst then lowers OUT by about 35 mV at -56 dBm (tt), the
comparator trips about 21 mV below rest, and WAKE follows 8 samples later. WAKE
stays high until EN falls. With EN low the macro draws 24 nA with the clock
running.

Figures
-------

.. include:: datasheet_table.rst

Curves
------

OUT, COMP and WAKE at -56 dBm, tt (transistors, detector core extracted):

.. image:: wake_m56.png

Wake delay against burst power, from the model with each corner's block
figures, with the transistor points of ``wake_m56`` and ``wake_m50``:

.. image:: wake_power.png

Shift of the wake threshold over 30 mismatch samples, from the model fed by each
sample's block figures:

.. image:: threshold_histogram.png

The drawn detector core (3534 um2):

.. image:: detector_layout.png
