# lock_sampler: t_w above its aim

Once every chain end carried the same four gate loads, each t_w stage slowed to about 45 ps and t_w reached 97 ps at tt. Doubling the second stage of each t_w chain brought it to 84 ps, still above the 50 to 70 ps aim. The remaining step is a narrower t_w chain (a single pair of faster stages, or a lighter load on the chain ends); this is open.
