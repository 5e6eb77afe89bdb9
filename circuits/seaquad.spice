* Seaquad top level

.subckt seaquad VDD VSS EN T0 T1 T2 T3 RF LO0 LO90 LO180 LO270 BBIP BBIN BBQP BBQN

* RF core and bias
Xcore RF VBIAS LO0 LO90 LO180 LO270 ENL IP IN QP QN VDD VSS rf_core
Xbias EN T0 T1 T2 T3 VBIAS VCM VSF WAKE ENL VDD VSS bias_gen

* baseband I
Xcpli IP IN GIP GIN VCM WAKE VDD VSS bb_coupling
Xsfi GIP GIN BBIP BBIN VSF VDD VSS sf_buffer

* baseband Q
Xcplq QP QN GQP GQN VCM WAKE VDD VSS bb_coupling
Xsfq GQP GQN BBQP BBQN VSF VDD VSS sf_buffer

* estimated wire loads
* bias nets run about 150 um across the macro, baseband nets about 60 um
XWvb VBIAS VSS cparasitic c=20f
XWvcm VCM VSS cparasitic c=20f
XWvsf VSF VSS cparasitic c=20f
XWwake WAKE VSS cparasitic c=15f
XWenl ENL VSS cparasitic c=15f
XWip IP VSS cparasitic c=8f
XWin IN VSS cparasitic c=8f
XWqp QP VSS cparasitic c=8f
XWqn QN VSS cparasitic c=8f
XWbip BBIP VSS cparasitic c=30f
XWbin BBIN VSS cparasitic c=30f
XWbqp BBQP VSS cparasitic c=30f
XWbqn BBQN VSS cparasitic c=30f

.ends seaquad
