.subckt quad VSS INP INN LGP LGN QP QN

* SWITCHES
XM3 QP LGP INP VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ Ron under 150 ohm at the LO peak
XM4 QN LGP INN VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM5 QN LGN INP VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM6 QP LGN INN VSS sg13_lv_nmos w=8u l=0.13u ng=4

.ends quad
