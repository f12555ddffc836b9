* sources stand-in
vsrc src 0 0
