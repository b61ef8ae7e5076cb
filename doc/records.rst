.. written by python3 -m lepdithersar.records (make records); do not edit

Model records
=============

The model's parameters come from its block runs at each corner, nominal devices, on the extracted DAC (`make records`).
DNL and INL are taken from every transition level after an endpoint fit, 1023 levels in native mode and 8184 in extended mode, where codes 0 to 7 never occur.
SNDR is for a -1 dBFS sine of 4096 samples near Nyquist, with the model's noise drawn from seed 0.

=================================== ================== ================== ==================
Figure                              tt                 ss_cold            ff_hot            
=================================== ================== ================== ==================
native DNL (LSB)                    -0.056 to +0.054   -0.091 to +0.058   -0.142 to +0.132  
native INL (LSB)                    -0.068 to +0.068   -0.079 to +0.077   -0.150 to +0.150  
native missing codes                0                  0                  0                 
extended DNL (LSB13)                -0.447 to +0.432   -0.754 to +0.440   -1.000 to +1.099  
extended INL (LSB13)                -0.544 to +0.544   -0.658 to +0.638   -1.220 to +1.220  
extended missing codes, 8 to 8191   0                  0                  160               
native SNDR (dB)                    60.58              60.64              60.25             
extended SNDR (dB)                  73.13              73.81              69.79             
extended ENOB (bit)                 11.86              11.97              11.30             
=================================== ================== ================== ==================

.. image:: model_dnl_inl.png
.. image:: model_spectra.png
.. image:: model_extended_carry.png
