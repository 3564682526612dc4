package ifneeded wovelkern 0.1 [list load [file join $dir libwovelkern.so] Wovelkern]
