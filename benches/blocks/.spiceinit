set ng_nomodcheck
set ngbehavior=hsa
set num_threads=1
