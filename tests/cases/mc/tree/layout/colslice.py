# Hash stand-in for the slice's drawing script
