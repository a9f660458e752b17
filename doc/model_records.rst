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
     - 0.655
     - met
   * - ss_cold
     - 1.106
     - met
   * - ss_hot
     - 0.855
     - met
   * - ff_hot
     - 0.751
     - met
   * - ss_hv_cold
     - 0.764
     - met
   * - ff_lv_cold
     - 0.876
     - met
   * - ff_lv_hot
     - 0.830
     - met
   * - sf_cold
     - 0.846
     - met
   * - sf_hot
     - 0.743
     - met
   * - fs_cold
     - 1.192
     - met
   * - fs_hot
     - 0.916
     - met
   * - ss_rclow_cold
     - 1.182
     - met
   * - ff_rchigh_hot
     - 0.636
     - met

Linearity in mismatch at tt
---------------------------

In mismatch, the gate lines and bias nodes come from the sample's own chain, but the
copies of the triode devices and of the source units take draws of their own, so
each sample's laws are statistically like the chain's devices, not the same devices.

200 fixed-seed samples: mean 0.660 dB, sigma 0.067 dB, from 0.461 dB to 0.863 dB (sample 29).
Every sample meets the limit.
