* middle level
.include leaf.spice
xleaf a b leaf
