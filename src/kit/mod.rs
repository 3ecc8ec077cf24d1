//! Kit reading (architecture section 4.1).
