.include benches/kagrel_board.inc

* MODE SELECTS
* each bench sets bias_level, det_level and bypass_level as levels on the buffer inputs
Vbias bias_in 0 {bias_level}
Rbias bias_in bias_drv 100
Vdet det_in 0 {det_level}
Rdet det_in det_drv 100
Renable det_in enable_drv 100
Vbypass bypass_in 0 {bypass_level}
Rbypass bypass_in bypass_drv 100
