// Kit description
