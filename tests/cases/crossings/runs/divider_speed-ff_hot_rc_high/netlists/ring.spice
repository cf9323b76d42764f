* ring, extracted
