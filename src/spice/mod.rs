//! The simulator layer (architecture section 3).
