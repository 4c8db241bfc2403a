# Test cases

Inputs that Ervolt's own tests write or need, made for this project.
