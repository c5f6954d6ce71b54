.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met while building korebias
.. ----------------------------------------------------------------------------

=====================
korebias design notes
=====================

1. Line driver OTA
==================

Each note gives the failure, its cause and the fix. Figures are from the
schematic at tt (1.80 V, 27 C) in the block's own testbench unless another
corner is named.

1.1 Folding sources short of headroom
-------------------------------------
The folding sources had only 0.145 V across them at tt. The cascode-gate diode
(w=2 l=4 at 0.5 uA) sat too close to VDDL. A w=1 l=15 diode at 0.22 uA now
holds the folding nodes about 0.25 V below VDDL, with 105 mV of saturation
margin at ss, 1.62 V, 0 C.

1.2 Cascode in the cascode-gate branch
--------------------------------------
The NMOS cascode of the cascode-gate branch kept only 54 mV of margin at ss,
because its drain sits near 0.31 V. The branch is now a single NMOS copy of
VBN.

1.3 Folding sources barely above the tail
-----------------------------------------
The cascoded replica copy of VBN gave 0.471 uA instead of 0.5 uA, because it
runs at about 0.2 V Vds against the reference diode's 0.55 V. The folding
sources were then only 0.1 uA above the tail at 1.2 V in. The copy was widened
to 5.3 um, which gives 4.57 uA per folding source.

1.4 No cascode on the tail sink
-------------------------------
TAIL falls to 0.307 V at 0.8 V in at ss and 0 C, which leaves about 40 mV of
margin for two stacked devices. The tail sink is a single device. Its change
over 0.8 to 1.2 V in (0.19 uA) stays inside the 3.8 to 4.2 uA tail row.

1.5 Mirror flicker noise
------------------------
With a w=10 l=1 NMOS mirror the line noise at 100 kHz was 83 nV/rtHz, mostly
the mirror's 1/f noise. A w=15 l=1.5 mirror gives 70.5 nV/rtHz with its pole
still above ten times the unity-gain frequency. A w=20 l=2 mirror would lower
the offset further but puts the pole at six times the unity-gain frequency.

1.6 Offset from the folding sources
-----------------------------------
With w=22.5 l=2 folding sources the offset sigma was 2.8 mV over 30 samples.
Four times the area (w=45 l=4) brings it to 2.31 mV over 60 samples.

1.7 Looped noise analysis read the first pass
---------------------------------------------
In a .noise loop, ``setplot noise1`` kept reading the first pass's spectrum,
so every input level looked alike. Each pass now starts with ``destroy all``,
and the signoff noise bench runs a single point at 100 kHz.
