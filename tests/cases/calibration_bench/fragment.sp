RFRAGMENT a 0 1k
