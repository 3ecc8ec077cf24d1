//! Writers (architecture section 4.6).

pub mod liberty;
