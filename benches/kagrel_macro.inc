.include benches/kagrel_board.inc

* MODE SELECTS
* each bench sets bias_level and det_level as static levels on the buffer inputs
Vbias bias_in 0 {bias_level}
Rbias bias_in bias_drv 100
Vdet det_in 0 {det_level}
Rdet det_in det_drv 100
Renable det_in enable_drv 100
