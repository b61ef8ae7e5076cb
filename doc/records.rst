.. written by python3 -m lepdithersar.records (make records); do not edit

Model records
=============

The model's parameters come from its block runs at each corner, nominal devices, on the extracted DAC (`make records`).
DNL and INL are taken from every transition level after an endpoint fit, 1023 levels in native mode and 8184 in extended mode, where codes 0 to 7 never occur.
SNDR is for a -1 dBFS sine of 4096 samples near Nyquist, with the model's noise drawn from seed 0.

=================================== ================== ================== ==================
Figure                              tt                 ss_cold            ff_hot            
=================================== ================== ================== ==================
native DNL (LSB)                    -0.537 to +0.027   -0.484 to +0.010   -0.595 to +0.069  
native INL (LSB)                    -0.300 to +0.293   -0.281 to +0.270   -0.322 to +0.318  
native missing codes                0                  0                  0                 
extended DNL (LSB13)                -1.000 to +0.152   -1.000 to +0.020   -1.000 to +0.504  
extended INL (LSB13)                -2.463 to +2.386   -2.321 to +2.215   -2.614 to +2.574  
extended missing codes, 8 to 8191   24                 39                 24                
native SNDR (dB)                    60.37              60.49              60.15             
extended SNDR (dB)                  69.39              70.60              67.84             
extended ENOB (bit)                 11.23              11.43              10.98             
=================================== ================== ================== ==================

.. image:: model_dnl_inl.png
.. image:: model_spectra.png
.. image:: model_extended_carry.png
