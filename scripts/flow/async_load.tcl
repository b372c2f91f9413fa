# Set and clear of the clock gate's enable
# slang reads a flop with both an asynchronous set and clear as one asynchronous load, which
# dfflibmap cannot map, so it is split into a set and a reset before synthesis.
simplemap {t:$aldff}
dfflegalize -cell {$_DFFSR_NPP_} 01 {t:$_ALDFF_*}
