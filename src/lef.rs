// LEF cell sizes
