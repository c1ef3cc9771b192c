// Liberty Boolean expressions
