//! Writers (architecture section 4.6).
