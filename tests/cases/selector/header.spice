* Empty header for the measurement test
