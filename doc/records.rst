.. written by python3 -m lepdithersar.records (make records); do not edit

Model records
=============

The model's parameters come from its block runs at each corner, nominal devices, on the extracted DAC (`make records`).
DNL and INL are taken from every transition level after an endpoint fit, 1023 levels in native mode and 8184 in extended mode, where codes 0 to 7 never occur.
SNDR is for a -1 dBFS sine of 4096 samples near Nyquist, with the model's noise drawn from seed 0.

=================================== ================== ================== ==================
Figure                              tt                 ss_cold            ff_hot            
=================================== ================== ================== ==================
native DNL (LSB)                    -0.042 to +0.009   -0.064 to +0.004   -0.013 to +0.047  
native INL (LSB)                    -0.028 to +0.028   -0.041 to +0.038   -0.046 to +0.051  
native missing codes                0                  0                  0                 
extended DNL (LSB13)                -0.336 to +0.075   -0.539 to +0.007   -0.068 to +0.415  
extended INL (LSB13)                -0.225 to +0.229   -0.347 to +0.318   -0.380 to +0.425  
extended missing codes, 8 to 8191   0                  0                  0                 
native SNDR (dB)                    60.66              60.72              60.55             
extended SNDR (dB)                  74.06              75.27              72.24             
extended ENOB (bit)                 12.01              12.21              11.71             
=================================== ================== ================== ==================

.. image:: model_dnl_inl.png
.. image:: model_spectra.png
.. image:: model_extended_carry.png
