* own two-section model file for the cache test
.lib typical
.param rload=1k
.endl typical
.lib other
.param rload=2k
.endl other
