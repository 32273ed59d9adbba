.subckt quad VSS INP INN LGP LGN QP QN

* SWITCHES
XM3 QP LGP INP VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ Ron under 150 ohm at the LO peak
XM4 QN LGP INN VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM5 QN LGN INP VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM6 QP LGN INN VSS sg13_lv_nmos w=8u l=0.13u ng=4

* DC RETURN
* The output coupling caps pull QP and QN up at power-on, and the switches alone bring them back in microseconds when the LO is off.
XRD1 INP QP VSS rppd w=0.5u l=192u b=0 $ 200 kohm, 200 ns with the coupling cap, no load at 2.4 GHz
XRD2 INN QN VSS rppd w=0.5u l=192u b=0

.ends quad
