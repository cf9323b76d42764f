* counter
