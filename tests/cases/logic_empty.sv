// Model file with no modules
