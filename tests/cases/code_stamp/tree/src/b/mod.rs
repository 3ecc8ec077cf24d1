pub mod after_quote;
pub mod commented;
pub mod deep;
pub mod expression;
pub mod grouped;
pub mod in_string;
pub mod raw;
mod reexported;
pub mod test_only;

pub use reexported::Again;
