Trim code bits driven to minus 10 V
===================================

The first conversion run showed a trim range of 2.2 dB where the load's own bench gives 4.7 dB. TRIM0 sat at -10.2 V at code 15. The bench derived each bit inside a behavioural source expression, and ngspice read the brace expression there differently from a parameter. The bits are now .param expressions of the code, and the sources multiply a plain parameter by the supply. An operating point at codes 5, 10 and 15 gave the expected pin levels.
