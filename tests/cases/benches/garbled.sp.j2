Garbled bench
.param cs={{ cs }
.end
