Records of the gain-law model
=============================

The model bench with a 1 mV control step (601 points from 0.9 V to 1.5 V) gives the
dB-linearity of the gain law, from block simulations in which the first cell is its
extracted layout and the other blocks are schematics. These figures come from the
model, not from the chain's own gain sweep. Limit: at most 1.5 dB.

This file is written by scripts/model_records.py from the run

``signoff sim crossings/frictiongain.crossings.toml model_fine --corner tt,ss_cold,ss_hot,ff_hot,ss_hv_cold,ff_lv_cold,ff_lv_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_rclow_cold,ff_rchigh_hot --samples 0; signoff sim crossings/frictiongain.crossings.toml model_fine --corner tt --samples 200``

Linearity at every corner and crossing
--------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Linearity (dB)
     - Result
   * - tt
     - 0.650
     - met
   * - ss_cold
     - 1.056
     - met
   * - ss_hot
     - 0.831
     - met
   * - ff_hot
     - 0.760
     - met
   * - ss_hv_cold
     - 0.757
     - met
   * - ff_lv_cold
     - 0.850
     - met
   * - ff_lv_hot
     - 0.805
     - met
   * - sf_cold
     - 0.829
     - met
   * - sf_hot
     - 0.717
     - met
   * - fs_cold
     - 1.121
     - met
   * - fs_hot
     - 0.894
     - met
   * - ss_rclow_cold
     - 1.167
     - met
   * - ff_rchigh_hot
     - 0.649
     - met

Linearity in mismatch at tt
---------------------------

In mismatch, the gate lines and bias nodes come from the sample's own chain, but the
copies of the triode devices and of the source units take draws of their own, so
each sample's laws are statistically like the chain's devices, not the same devices.

200 fixed-seed samples: mean 0.660 dB, sigma 0.069 dB, from 0.480 dB to 0.886 dB (sample 120).
Every sample meets the limit.
