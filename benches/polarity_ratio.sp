polarity_ratio bench
.end
