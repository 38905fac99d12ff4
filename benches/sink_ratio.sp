sink_ratio bench
.end
