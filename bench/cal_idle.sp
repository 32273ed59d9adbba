* CALIBRATION PINS
* CAL_SEL low gives the DAC the TRIM pins, and the comparator stays off with its switches open.
RCALSEL cal_sel 0 1k
RCC6 cc6 0 1k
RCC5 cc5 0 1k
RCC4 cc4 0 1k
RCC3 cc3 0 1k
RCC2 cc2 0 1k
RCC1 cc1 0 1k
RCC0 cc0 0 1k
RCMPEN cmp_en 0 1k
RCMPCK cmp_ck 0 1k
RSWAP swap 0 1k
