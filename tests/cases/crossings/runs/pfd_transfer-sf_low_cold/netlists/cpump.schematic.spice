* cpump
