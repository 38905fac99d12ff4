source_ratio bench
.end
