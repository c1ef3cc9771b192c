// Constraint search
