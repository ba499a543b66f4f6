* a small model library in the kit's form, for the cache key tests
.lib tt
.param corner_factor=1
.include nested/parameters.spice
.endl tt

.lib ff
.include nested/other.spice
.endl ff
